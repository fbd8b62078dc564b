# Release 1 at the corner rows asked

Made by `forge-inversion characterise -cells etc/first-cells.txt -corners all -out OUT` at commit 2b893bb, 2026-12-18,
OUT being the run folder (the path of the run is written OUT in this copy).
Inputs: `OUT/inputs.tsv`; every value below is a figure row of `checks/` or a file of the run.

## Tables against direct BSIM4 (section 5.1, a gate): worst error over bound, Id / gm

| device | tt:25 | tt:100 | ss:100 | ss:-40 | ff:-40 | ff:100 | tt:-40 | tt:125 | sf:25 | fs:25 |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8:w0.42:l0.15 | 0.00917 / 0.0126 | 0.00487 / 0.00656 | 0.00781 / 0.0198 | 0.0157 / 0.044 | 0.0131 / 0.0484 | 0.0117 / 0.0553 | 0.0127 / 0.0221 | 0.00389 / 0.00529 | 0.00265 / 0.00399 | 0.016 / 0.0227 |
| nfet_01v8:w0.64:l0.15 | 0.00546 / 0.00829 | 0.00292 / 0.00416 | 0.00812 / 0.0185 | 0.0183 / 0.055 | 0.107 / 0.0918 | 0.0614 / 0.0636 | 0.00707 / 0.00982 | 0.00244 / 0.00345 | 0.00227 / 0.00378 | 0.00688 / 0.013 |
| nfet_01v8:w0.65:l0.15 | 0.0054 / 0.00822 | 0.00289 / 0.00413 | 0.00814 / 0.0187 | 0.0182 / 0.0547 | 0.127 / 0.11 | 0.0731 / 0.0749 | 0.00699 / 0.00964 | 0.00242 / 0.00342 | 0.00226 / 0.00377 | 0.00681 / 0.0128 |
| pfet_01v8_hvt:w0.42:l0.15 | 0.00493 / 0.012 | 0.0132 / 0.0225 | 0.0113 / 0.0149 | 0.0822 / 0.132 | 0.035 / 0.105 | 0.0114 / 0.00914 | 0.0133 / 0.021 | 0.00631 / 0.02 | 0.0147 / 0.0282 | 0.0149 / 0.0527 |
| pfet_01v8_hvt:w0.64:l0.15 | 0.00532 / 0.0117 | 0.00909 / 0.0138 | 0.00437 / 0.019 | 0.044 / 0.0786 | 0.00754 / 0.103 | 0.00556 / 0.0096 | 0.0113 / 0.0237 | 0.00531 / 0.024 | 0.0131 / 0.0105 | 0.0138 / 0.0255 |
| pfet_01v8_hvt:w0.75:l0.15 | 0.00587 / 0.00912 | 0.00913 / 0.0154 | 0.00459 / 0.0205 | 0.0356 / 0.0735 | 0.00819 / 0.119 | 0.00481 / 0.0115 | 0.00764 / 0.0234 | 0.00507 / 0.0214 | 0.0141 / 0.0105 | 0.0117 / 0.0223 |
| pfet_01v8_hvt:w1.00:l0.15 | 0.00661 / 0.0072 | 0.00837 / 0.0186 | 0.00526 / 0.0187 | 0.0225 / 0.0633 | 0.00536 / 0.139 | 0.00464 / 0.00917 | 0.00548 / 0.0125 | 0.00598 / 0.0163 | 0.0142 / 0.0236 | 0.00594 / 0.0191 |
| special_nfet_01v8:w0.36:l0.15 | 0.00844 / 0.012 | 0.00476 / 0.00643 | 0.0183 / 0.0343 | 0.0278 / 0.0283 | 0.0106 / 0.024 | 0.00576 / 0.0402 | 0.0128 / 0.0176 | 0.00384 / 0.00528 | 0.00385 / 0.00497 | 0.0578 / 0.1 |
| nfet_01v8:w0.42:l0.18 | 0.00607 / 0.0208 | 0.00358 / 0.0111 | 0.00953 / 0.0143 | 0.0721 / 0.158 | 0.0372 / 0.0594 | 0.0111 / 0.0278 | 0.0163 / 0.0321 | 0.00322 / 0.00845 | 0.00762 / 0.0144 | 0.016 / 0.0345 |
| nfet_01v8:w0.42:l0.25 | 0.00951 / 0.0181 | 0.00503 / 0.00766 | 0.00687 / 0.0188 | 0.00636 / 0.0384 | 0.0355 / 0.0878 | 0.00443 / 0.0115 | 0.0287 / 0.0487 | 0.00332 / 0.00649 | 0.00494 / 0.00849 | 0.0142 / 0.0338 |
| nfet_01v8:w0.42:l0.50 | 0.0138 / 0.0185 | 0.00378 / 0.00899 | 0.01 / 0.0164 | 0.0243 / 0.0432 | 0.0412 / 0.0839 | 0.00659 / 0.0144 | 0.0361 / 0.0412 | 0.00284 / 0.00738 | 0.00786 / 0.0114 | 0.0227 / 0.0295 |
| nfet_01v8:w0.42:l1.00 | 0.0111 / 0.0213 | 0.00421 / 0.00812 | 0.00782 / 0.0142 | 0.0194 / 0.0314 | 0.0573 / 0.0681 | 0.00635 / 0.016 | 0.0194 / 0.0322 | 0.00309 / 0.0065 | 0.00806 / 0.0129 | 0.0132 / 0.0209 |
| nfet_01v8:w0.42:l2.00 | 0.009 / 0.0203 | 0.00382 / 0.00764 | 0.00541 / 0.0197 | 0.012 / 0.0225 | 0.0528 / 0.075 | 0.00903 / 0.017 | 0.00991 / 0.0286 | 0.00266 / 0.00769 | 0.00649 / 0.0143 | 0.00977 / 0.0193 |
| pfet_01v8_hvt:w0.42:l0.18 | 0.00442 / 0.00622 | 0.0155 / 0.0335 | 0.0123 / 0.0141 | 0.0964 / 0.158 | 0.0297 / 0.0118 | 0.0305 / 0.0317 | 0.0111 / 0.0477 | 0.0139 / 0.0128 | 0.0144 / 0.0295 | 0.0272 / 0.046 |
| pfet_01v8_hvt:w0.42:l0.25 | 0.0116 / 0.0213 | 0.00547 / 0.0293 | 0.0165 / 0.0205 | 0.0678 / 0.17 | 0.0119 / 0.0578 | 0.0354 / 0.0344 | 0.0737 / 0.0652 | 0.0169 / 0.0392 | 0.0328 / 0.0286 | 0.00314 / 0.0226 |
| pfet_01v8_hvt:w0.42:l0.50 | 0.0136 / 0.0284 | 0.00722 / 0.0104 | 0.00648 / 0.00809 | 0.0314 / 0.0324 | 0.0116 / 0.0231 | 0.0325 / 0.0794 | 0.0524 / 0.0956 | 0.00308 / 0.00964 | 0.0293 / 0.0401 | 0.0111 / 0.0294 |
| pfet_01v8_hvt:w0.42:l1.00 | 0.0217 / 0.0203 | 0.00805 / 0.0297 | 0.00642 / 0.0169 | 0.00616 / 0.0311 | 0.0142 / 0.0304 | 0.00561 / 0.0577 | 0.0268 / 0.0968 | 0.00708 / 0.0135 | 0.0353 / 0.0536 | 0.0177 / 0.0293 |
| pfet_01v8_hvt:w0.42:l2.00 | 0.0148 / 0.0316 | 0.00649 / 0.0311 | 0.0104 / 0.0141 | 0.00866 / 0.0274 | 0.0147 / 0.0321 | 0.00444 / 0.0696 | 0.0375 / 0.141 | 0.00602 / 0.00443 | 0.0361 / 0.0425 | 0.0189 / 0.0303 |
| special_nfet_01v8:w0.39:l0.15 | 0.00739 / 0.0108 | 0.00403 / 0.00563 | 0.0161 / 0.029 | 0.0269 / 0.0168 | 0.0111 / 0.0165 | 0.00521 / 0.0272 | 0.0105 / 0.0148 | 0.00324 / 0.00462 | 0.00307 / 0.00384 | 0.0468 / 0.0713 |
| special_nfet_01v8:w0.36:l0.17 | 0.00672 / 0.0133 | 0.00379 / 0.00821 | 0.0277 / 0.0384 | 0.00995 / 0.0789 | 0.0235 / 0.0338 | 0.00967 / 0.0402 | 0.0274 / 0.0424 | 0.00342 / 0.00752 | 0.00252 / 0.00487 | 0.0695 / 0.0558 |
| pfet_01v8_hvt:w0.84:l0.15 | 0.00619 / 0.00425 | 0.00894 / 0.0171 | 0.00482 / 0.0212 | 0.0304 / 0.0702 | 0.00757 / 0.135 | 0.00434 / 0.012 | 0.00549 / 0.0168 | 0.00544 / 0.0195 | 0.0146 / 0.0161 | 0.00955 / 0.0216 |
| special_nfet_01v8:w0.39:l0.17 | 0.00571 / 0.01 | 0.00335 / 0.0079 | 0.0221 / 0.0231 | 0.0185 / 0.107 | 0.0189 / 0.0313 | 0.00879 / 0.0423 | 0.0198 / 0.0285 | 0.00307 / 0.00678 | 0.00215 / 0.00443 | 0.0346 / 0.0587 |

Bound: the larger of table_rel x |reference| and table_abs_id (table_abs_gm for gm); 1 is the limit.

## Fits per class and corner row (sections 3.2, 4.2, 4.3, 5.3; listed when missed)

| model | corner | worst Id error, IC 0.1..100 (fit_class) | n fitted (over lengths) | n at the plateau (over widths) | worst Ispec_sq spread | failed fits |
|---|---|---|---|---|---|---|
| nfet_01v8 | tt:25 | -0.063 | 1.6..1.76 | 1.2..1.55 | -0.0164 | none |
| nfet_01v8 | tt:100 | -0.0677 | 1.46..1.76 | 1.2..1.55 | 0 | L 0.15 |
| nfet_01v8 | ss:100 | 0.152 | 1.44..1.69 | 1.15..1.59 | -0.0414 | none |
| nfet_01v8 | ss:-40 | 0.107 | 1.71..2.06 | 1.15..1.59 | -0.0288 | none |
| nfet_01v8 | ff:-40 | 0.0642 | 1.67..1.98 | 1.28..1.57 | 0 | L 0.15 |
| nfet_01v8 | ff:100 | -0.0808 | 1.51..1.67 | 1.28..1.57 | 0 | L 0.15 |
| nfet_01v8 | tt:-40 | 0.0689 | 1.69..2.11 | 1.2..1.55 | -0.0207 | none |
| nfet_01v8 | tt:125 | -0.0636 | 1.46..1.71 | 1.2..1.55 | 0 | L 0.15 |
| nfet_01v8 | sf:25 | 0.0745 | 1.6..1.72 | 1.2..1.55 | -0.00273 | none |
| nfet_01v8 | fs:25 | -0.0621 | 1.6..1.73 | 1.2..1.55 | -0.0304 | none |
| pfet_01v8_hvt | tt:25 | 0.0454 | 1.82..2.3 | 1.31..1.53 | -0.0185 | none |
| pfet_01v8_hvt | tt:100 | 0.0373 | 1.64..2.13 | 1.31..1.53 | 0.0216 | none |
| pfet_01v8_hvt | ss:100 | 0.0557 | 1.66..2.08 | 1.3..1.53 | 0.0335 | L 0.50 |
| pfet_01v8_hvt | ss:-40 | 0.0558 | 1.99..2.41 | 1.29..1.54 | -0.0748 | L 0.50 |
| pfet_01v8_hvt | ff:-40 | -0.107 | 2.14..2.43 | 1.3..1.51 | -0.0788 | none |
| pfet_01v8_hvt | ff:100 | -0.0674 | 1.66..2.2 | 1.29..1.51 | 0.153 | none |
| pfet_01v8_hvt | tt:-40 | 0.0668 | 2.09..2.36 | 1.31..1.53 | -0.0239 | none |
| pfet_01v8_hvt | tt:125 | 0.0369 | 1.61..2.07 | 1.31..1.53 | 0.0265 | none |
| pfet_01v8_hvt | sf:25 | 0.0435 | 1.82..2.32 | 1.31..1.53 | 0.02 | none |
| pfet_01v8_hvt | fs:25 | 0.0626 | 1.81..2.28 | 1.31..1.53 | -0.0236 | none |
| special_nfet_01v8 | tt:25 | 0.0549 | 1.65..1.71 | 1.26..1.42 | -0.00292 | none |
| special_nfet_01v8 | tt:100 | 0.0328 | 1.53..1.68 | 1.26..1.42 | 0.00266 | L 0.15 |
| special_nfet_01v8 | ss:100 | 0.0399 | 1.49..1.7 | 1.2..1.48 | 0.0125 | none |
| special_nfet_01v8 | ss:-40 | 0.0738 | 1.91..2.01 | 1.2..1.48 | 0.0129 | none |
| special_nfet_01v8 | ff:-40 | -0.0805 | 1.7..1.99 | 1.38..1.51 | 0 | L 0.17, L 0.15 |
| special_nfet_01v8 | ff:100 | -0.0752 | 1.55..1.65 | 1.38..1.51 | 0 | L 0.15, L 0.17 |
| special_nfet_01v8 | tt:-40 | 0.0381 | 2.08..2.08 | 1.26..1.42 | -0.0033 | L 0.15 |
| special_nfet_01v8 | tt:125 | 0.0376 | 1.48..1.62 | 1.26..1.42 | -0.00243 | L 0.15 |
| special_nfet_01v8 | sf:25 | -0.0943 | 1.39..1.67 | 1.35..1.52 | -0.0032 | L 0.15 |
| special_nfet_01v8 | fs:25 | 0.0465 | 1.73..1.78 | 1.17..1.36 | -0.0132 | none |

Every length: `reports/release1-fits.tsv`; each corner row's histograms: `fit/SECTION_TEMP/fit_hist.png` (Ispec_sq spread, weak-inversion check) and `fit_errors.png` (Id error).

## Corner checks

| figure | measured | limit | verdict |
|---|---|---|---|
| vt0_temp:nfet_01v8:w0.42:l0.15:ff | none | 0 | MISS (listed) |
| vt0_temp:nfet_01v8:w0.42:l0.15:ss | -0.00088635 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.15:tt | none | 0 | MISS (listed) |
| vt0_temp:nfet_01v8:w0.42:l0.18:ff | -0.000799586 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.18:ss | -0.00106221 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.18:tt | -0.00029968 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.25:ff | -0.000400529 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.25:ss | -0.000306929 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.25:tt | -4.48e-06 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.50:ff | -0.000454121 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.50:ss | -0.000304079 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l0.50:tt | -1.272e-05 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l1.00:ff | -0.000474421 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l1.00:ss | -0.000256093 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l1.00:tt | -0.00021948 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l2.00:ff | -0.000522764 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l2.00:ss | -0.000409093 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.42:l2.00:tt | -0.00029732 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.64:l0.15:ff | none | 0 | MISS (listed) |
| vt0_temp:nfet_01v8:w0.64:l0.15:ss | -0.000824721 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.64:l0.15:tt | none | 0 | MISS (listed) |
| vt0_temp:nfet_01v8:w0.65:l0.15:ff | none | 0 | MISS (listed) |
| vt0_temp:nfet_01v8:w0.65:l0.15:ss | -0.000824264 | 0 | PASS |
| vt0_temp:nfet_01v8:w0.65:l0.15:tt | none | 0 | MISS (listed) |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.15:ff | -0.00165201 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.15:ss | -0.00153425 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.15:tt | -0.00144378 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.18:ff | -0.0016451 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.18:ss | -0.00153389 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.18:tt | -0.00142952 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.25:ff | -0.00154074 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.25:ss | -0.00153369 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.25:tt | -0.00144368 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.50:ff | -0.00166031 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.50:ss | none | 0 | MISS (listed) |
| vt0_temp:pfet_01v8_hvt:w0.42:l0.50:tt | -0.00136344 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l1.00:ff | -0.00157024 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l1.00:ss | -0.00152932 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l1.00:tt | -0.00135532 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l2.00:ff | -0.00166009 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l2.00:ss | -0.00154346 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.42:l2.00:tt | -0.00136332 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.64:l0.15:ff | -0.00185049 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.64:l0.15:ss | -0.00184446 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.64:l0.15:tt | -0.00166265 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.75:l0.15:ff | -0.00193641 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.75:l0.15:ss | -0.00183601 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.75:l0.15:tt | -0.0017004 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.84:l0.15:ff | -0.00199709 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.84:l0.15:ss | -0.00183297 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w0.84:l0.15:tt | -0.00172442 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w1.00:l0.15:ff | -0.00205058 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w1.00:l0.15:ss | -0.00183636 | 0 | PASS |
| vt0_temp:pfet_01v8_hvt:w1.00:l0.15:tt | -0.00175665 | 0 | PASS |
| vt0_temp:special_nfet_01v8:w0.36:l0.15:ff | none | 0 | MISS (listed) |
| vt0_temp:special_nfet_01v8:w0.36:l0.15:ss | -0.000348907 | 0 | PASS |
| vt0_temp:special_nfet_01v8:w0.36:l0.15:tt | none | 0 | MISS (listed) |
| vt0_temp:special_nfet_01v8:w0.36:l0.17:ff | none | 0 | MISS (listed) |
| vt0_temp:special_nfet_01v8:w0.36:l0.17:ss | -0.000892571 | 0 | PASS |
| vt0_temp:special_nfet_01v8:w0.36:l0.17:tt | -0.000527627 | 0 | PASS |
| vt0_temp:special_nfet_01v8:w0.39:l0.15:ff | none | 0 | MISS (listed) |
| vt0_temp:special_nfet_01v8:w0.39:l0.15:ss | -0.000384729 | 0 | PASS |
| vt0_temp:special_nfet_01v8:w0.39:l0.15:tt | none | 0 | MISS (listed) |
| vt0_temp:special_nfet_01v8:w0.39:l0.17:ff | none | 0 | MISS (listed) |
| vt0_temp:special_nfet_01v8:w0.39:l0.17:ss | -0.000903957 | 0 | PASS |
| vt0_temp:special_nfet_01v8:w0.39:l0.17:tt | -0.000521533 | 0 | PASS |
| ut_temp:ff | 1.72711e-11 | 1e-6 | PASS |
| ut_temp:fs | 1.73981e-11 | 1e-6 | PASS |
| ut_temp:sf | 1.73981e-11 | 1e-6 | PASS |
| ut_temp:ss | 1.72711e-11 | 1e-6 | PASS |
| ut_temp:tt | 1.73981e-11 | 1e-6 | PASS |
| id_order:nfet_01v8:w0.42:l0.15:-40 | 2.07351 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l0.15:100 | 1.67681 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l0.18:-40 | 1.79601 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l0.18:100 | 1.55809 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l0.25:-40 | 1.52446 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l0.25:100 | 1.39124 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l0.50:-40 | 1.40196 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l0.50:100 | 1.31494 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l1.00:-40 | 1.24949 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l1.00:100 | 1.21184 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l2.00:-40 | 1.30225 | 1 | PASS |
| id_order:nfet_01v8:w0.42:l2.00:100 | 1.25981 | 1 | PASS |
| id_order:nfet_01v8:w0.64:l0.15:-40 | 1.71942 | 1 | PASS |
| id_order:nfet_01v8:w0.64:l0.15:100 | 1.44166 | 1 | PASS |
| id_order:nfet_01v8:w0.65:l0.15:-40 | 1.71722 | 1 | PASS |
| id_order:nfet_01v8:w0.65:l0.15:100 | 1.43764 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l0.15:-40 | 7.44154 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l0.15:100 | 2.19036 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l0.18:-40 | 5.07036 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l0.18:100 | 2.06907 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l0.25:-40 | 2.71712 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l0.25:100 | 1.8127 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l0.50:-40 | 0.000886236 | 1 | MISS (listed) |
| id_order:pfet_01v8_hvt:w0.42:l0.50:100 | 0.0409031 | 1 | MISS (listed) |
| id_order:pfet_01v8_hvt:w0.42:l1.00:-40 | 1.97472 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l1.00:100 | 1.71402 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l2.00:-40 | 2.19829 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.42:l2.00:100 | 1.4836 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.64:l0.15:-40 | 5.9671 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.64:l0.15:100 | 1.88305 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.75:l0.15:-40 | 5.81238 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.75:l0.15:100 | 1.89835 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.84:l0.15:-40 | 5.31692 | 1 | PASS |
| id_order:pfet_01v8_hvt:w0.84:l0.15:100 | 1.91694 | 1 | PASS |
| id_order:pfet_01v8_hvt:w1.00:l0.15:-40 | 4.81041 | 1 | PASS |
| id_order:pfet_01v8_hvt:w1.00:l0.15:100 | 1.90008 | 1 | PASS |
| id_order:special_nfet_01v8:w0.36:l0.15:-40 | 3.12156 | 1 | PASS |
| id_order:special_nfet_01v8:w0.36:l0.15:100 | 2.14763 | 1 | PASS |
| id_order:special_nfet_01v8:w0.36:l0.17:-40 | 2.82345 | 1 | PASS |
| id_order:special_nfet_01v8:w0.36:l0.17:100 | 2.05793 | 1 | PASS |
| id_order:special_nfet_01v8:w0.39:l0.15:-40 | 3.03904 | 1 | PASS |
| id_order:special_nfet_01v8:w0.39:l0.15:100 | 2.12697 | 1 | PASS |
| id_order:special_nfet_01v8:w0.39:l0.17:-40 | 2.64271 | 1 | PASS |
| id_order:special_nfet_01v8:w0.39:l0.17:100 | 1.994 | 1 | PASS |
| skew:nfet_01v8:w0.42:l0.15:fs:25 | 0.290343 | fast | MISS (listed) |
| skew:nfet_01v8:w0.42:l0.15:sf:25 | 2.19305 | slow | MISS (listed) |
| skew:nfet_01v8:w0.42:l0.18:fs:25 | 0.373792 | fast | MISS (listed) |
| skew:nfet_01v8:w0.42:l0.18:sf:25 | 1.93282 | slow | MISS (listed) |
| skew:nfet_01v8:w0.42:l0.25:fs:25 | 0.544196 | fast | MISS (listed) |
| skew:nfet_01v8:w0.42:l0.25:sf:25 | 1.56677 | slow | MISS (listed) |
| skew:nfet_01v8:w0.42:l0.50:fs:25 | 0.647742 | fast | MISS (listed) |
| skew:nfet_01v8:w0.42:l0.50:sf:25 | 1.41538 | slow | MISS (listed) |
| skew:nfet_01v8:w0.42:l1.00:fs:25 | 0.725739 | fast | MISS (listed) |
| skew:nfet_01v8:w0.42:l1.00:sf:25 | 1.31098 | slow | MISS (listed) |
| skew:nfet_01v8:w0.42:l2.00:fs:25 | 0.765523 | fast | MISS (listed) |
| skew:nfet_01v8:w0.42:l2.00:sf:25 | 1.26186 | slow | MISS (listed) |
| skew:nfet_01v8:w0.64:l0.15:fs:25 | 0.446099 | fast | MISS (listed) |
| skew:nfet_01v8:w0.64:l0.15:sf:25 | 1.78669 | slow | MISS (listed) |
| skew:nfet_01v8:w0.65:l0.15:fs:25 | 0.450703 | fast | MISS (listed) |
| skew:nfet_01v8:w0.65:l0.15:sf:25 | 1.77676 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.15:fs:25 | 4.16863 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.15:sf:25 | 0.123626 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.18:fs:25 | 4.26397 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.18:sf:25 | 0.153401 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.25:fs:25 | 4.40806 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.25:sf:25 | 0.20867 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.50:fs:25 | 3.94177 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l0.50:sf:25 | 0.271667 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l1.00:fs:25 | 3.2655 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l1.00:sf:25 | 0.337858 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l2.00:fs:25 | 3.06696 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.42:l2.00:sf:25 | 0.354529 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.64:l0.15:fs:25 | 3.16924 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.64:l0.15:sf:25 | 0.216624 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.75:l0.15:fs:25 | 3.10516 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.75:l0.15:sf:25 | 0.238575 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w0.84:l0.15:fs:25 | 3.0812 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w0.84:l0.15:sf:25 | 0.251636 | fast | MISS (listed) |
| skew:pfet_01v8_hvt:w1.00:l0.15:fs:25 | 3.06142 | slow | MISS (listed) |
| skew:pfet_01v8_hvt:w1.00:l0.15:sf:25 | 0.268678 | fast | MISS (listed) |
| skew:special_nfet_01v8:w0.36:l0.15:fs:25 | 0.0990913 | fast | MISS (listed) |
| skew:special_nfet_01v8:w0.36:l0.15:sf:25 | 3.36472 | slow | MISS (listed) |
| skew:special_nfet_01v8:w0.36:l0.17:fs:25 | 0.157794 | fast | MISS (listed) |
| skew:special_nfet_01v8:w0.36:l0.17:sf:25 | 2.86895 | slow | MISS (listed) |
| skew:special_nfet_01v8:w0.39:l0.15:fs:25 | 0.116276 | fast | MISS (listed) |
| skew:special_nfet_01v8:w0.39:l0.15:sf:25 | 3.21769 | slow | MISS (listed) |
| skew:special_nfet_01v8:w0.39:l0.17:fs:25 | 0.190131 | fast | MISS (listed) |
| skew:special_nfet_01v8:w0.39:l0.17:sf:25 | 2.66431 | slow | MISS (listed) |

Each row's detail (the values behind it) is in `checks/corners.tsv`; the Id, VT0 and UT of every device and row in `reports/corners.tsv`.

## What missed

Gate rows that failed: none.
Problems with the figures: none.

Listed misses (380), each by device and corner with its measured value:

- `vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:ff`: none (limit 0)
- `vt0_temp:sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt`: none (limit 0)
- `vt0_temp:sky130_fd_pr__nfet_01v8:w0.64:l0.15:ff`: none (limit 0)
- `vt0_temp:sky130_fd_pr__nfet_01v8:w0.64:l0.15:tt`: none (limit 0)
- `vt0_temp:sky130_fd_pr__nfet_01v8:w0.65:l0.15:ff`: none (limit 0)
- `vt0_temp:sky130_fd_pr__nfet_01v8:w0.65:l0.15:tt`: none (limit 0)
- `vt0_temp:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.50:ss`: none (limit 0)
- `vt0_temp:sky130_fd_pr__special_nfet_01v8:w0.36:l0.15:ff`: none (limit 0)
- `vt0_temp:sky130_fd_pr__special_nfet_01v8:w0.36:l0.15:tt`: none (limit 0)
- `vt0_temp:sky130_fd_pr__special_nfet_01v8:w0.36:l0.17:ff`: none (limit 0)
- `vt0_temp:sky130_fd_pr__special_nfet_01v8:w0.39:l0.15:ff`: none (limit 0)
- `vt0_temp:sky130_fd_pr__special_nfet_01v8:w0.39:l0.15:tt`: none (limit 0)
- `vt0_temp:sky130_fd_pr__special_nfet_01v8:w0.39:l0.17:ff`: none (limit 0)
- `id_order:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.50:-40`: 0.000886236 (limit 1)
- `id_order:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.50:100`: 0.0409031 (limit 1)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:fs:25`: 0.290343 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.15:sf:25`: 2.19305 (limit slow)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.18:fs:25`: 0.373792 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.18:sf:25`: 1.93282 (limit slow)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.25:fs:25`: 0.544196 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.25:sf:25`: 1.56677 (limit slow)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.50:fs:25`: 0.647742 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l0.50:sf:25`: 1.41538 (limit slow)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l1.00:fs:25`: 0.725739 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l1.00:sf:25`: 1.31098 (limit slow)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l2.00:fs:25`: 0.765523 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.42:l2.00:sf:25`: 1.26186 (limit slow)
- `skew:sky130_fd_pr__nfet_01v8:w0.64:l0.15:fs:25`: 0.446099 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.64:l0.15:sf:25`: 1.78669 (limit slow)
- `skew:sky130_fd_pr__nfet_01v8:w0.65:l0.15:fs:25`: 0.450703 (limit fast)
- `skew:sky130_fd_pr__nfet_01v8:w0.65:l0.15:sf:25`: 1.77676 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.15:fs:25`: 4.16863 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.15:sf:25`: 0.123626 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.18:fs:25`: 4.26397 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.18:sf:25`: 0.153401 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.25:fs:25`: 4.40806 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.25:sf:25`: 0.20867 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.50:fs:25`: 3.94177 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.50:sf:25`: 0.271667 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l1.00:fs:25`: 3.2655 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l1.00:sf:25`: 0.337858 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l2.00:fs:25`: 3.06696 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.42:l2.00:sf:25`: 0.354529 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.64:l0.15:fs:25`: 3.16924 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.64:l0.15:sf:25`: 0.216624 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.75:l0.15:fs:25`: 3.10516 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.75:l0.15:sf:25`: 0.238575 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.84:l0.15:fs:25`: 3.0812 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w0.84:l0.15:sf:25`: 0.251636 (limit fast)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w1.00:l0.15:fs:25`: 3.06142 (limit slow)
- `skew:sky130_fd_pr__pfet_01v8_hvt:w1.00:l0.15:sf:25`: 0.268678 (limit fast)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.36:l0.15:fs:25`: 0.0990913 (limit fast)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.36:l0.15:sf:25`: 3.36472 (limit slow)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.36:l0.17:fs:25`: 0.157794 (limit fast)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.36:l0.17:sf:25`: 2.86895 (limit slow)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.39:l0.15:fs:25`: 0.116276 (limit fast)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.39:l0.15:sf:25`: 3.21769 (limit slow)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.39:l0.17:fs:25`: 0.190131 (limit fast)
- `skew:sky130_fd_pr__special_nfet_01v8:w0.39:l0.17:sf:25`: 2.66431 (limit slow)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:25`: 0.222782 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:tt:25`: 0.055851 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25`: 0.752555 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:25`: 0.0124452 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25`: 0.21763 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:tt:25`: 0.0569307 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:tt:25`: 0.412667 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:tt:25`: 0.10039 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:tt:25`: 0.153199 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:tt:25`: 0.0739465 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:tt:25`: 0.0582255 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:tt:25`: 0.0625492 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:tt:25`: 0.0721741 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:tt:25`: 0.0397053 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:tt:25`: 0.0615599 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:tt:25`: 0.0334316 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:25`: 0.731198 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:25`: 0.00837329 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:25`: 0.732067 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:25`: 0.00669351 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:25`: 0.319598 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:25`: 0.0291654 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:25`: 0.408826 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:25`: 0.0513496 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:25`: 0.235355 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:25`: 0.0358073 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:tt:25`: 0.312571 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:tt:25`: 0.109178 (limit 1)
- `fit_id:sky130_fd_pr__nfet_01v8:l0.15:tt:100`: 0.0186402 (limit 0.10)
- `ispec_sq:sky130_fd_pr__nfet_01v8:l0.15:tt:100`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:100`: 0.221737 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:tt:100`: none (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:100`: 0.627966 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:100`: 0.0203356 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:tt:100`: 0.0262479 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.15:tt:100`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:tt:100`: 0.198212 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:tt:100`: none (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:tt:100`: 0.216443 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:tt:100`: 0.118101 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:tt:100`: 0.11799 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:tt:100`: 0.0468228 (limit 1)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:tt:100`: 0.0387762 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:tt:100`: 0.0572886 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:tt:100`: 0.0322006 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:tt:100`: 0.0645403 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:tt:100`: 0.0266852 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:100`: 0.60878 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:100`: 0.0139647 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:100`: 0.61686 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:100`: 0.0111474 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:100`: 0.169461 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:100`: 0.044057 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:100`: 0.235072 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:100`: 0.067327 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:100`: 0.117074 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:100`: 0.0342111 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:tt:100`: 0.213449 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:tt:100`: 0.0957296 (limit 1)
- `fit_class:sky130_fd_pr__nfet_01v8:tt:100`: -0.0676902 (limit 0.10)
- `fit_class:sky130_fd_pr__special_nfet_01v8:tt:100`: 0.032817 (limit 0.10)
- `fit_id:sky130_fd_pr__nfet_01v8:l0.15:ss:100`: 0.151991 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:ss:100`: 0.175734 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:ss:100`: 0.106206 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:ss:100`: 0.597911 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:ss:100`: 0.0130122 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:ss:100`: 0.18879 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:ss:100`: 0.0631243 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:ss:100`: 0.244075 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:ss:100`: 0.129078 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:ss:100`: 0.114677 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:ss:100`: 0.0383803 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:ss:100`: 0.0514228 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:ss:100`: 0.0270599 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:ss:100`: 0.0775004 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:ss:100`: 0.0140763 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:ss:100`: 0.0836767 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:ss:100`: 0.0169247 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:ss:100`: 0.578129 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:ss:100`: 0.0096662 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:ss:100`: 0.546438 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:ss:100`: 0.00975375 (limit 1)
- `fit_id:sky130_fd_pr__pfet_01v8_hvt:l0.50:ss:100`: 0.0290162 (limit 0.10)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:ss:100`: none (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:ss:100`: none (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:ss:100`: 0.185014 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:ss:100`: 0.0603426 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:ss:100`: 0.0810748 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:ss:100`: 0.01688 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:ss:100`: 0.248223 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:ss:100`: 0.112678 (limit 1)
- `fit_class:sky130_fd_pr__nfet_01v8:ss:100`: 0.151991 (limit 0.10)
- `fit_class:sky130_fd_pr__pfet_01v8_hvt:ss:100`: 0.0556985 (limit 0.10)
- `fit_id:sky130_fd_pr__nfet_01v8:l0.15:ss:-40`: 0.107095 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:ss:-40`: 0.577531 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:ss:-40`: 0.061218 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:ss:-40`: 0.794625 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:ss:-40`: 0.00523119 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:ss:-40`: 0.326831 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:ss:-40`: 0.103199 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:ss:-40`: 0.78884 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:ss:-40`: 0.0546728 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:ss:-40`: 0.225799 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:ss:-40`: 0.0926966 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:ss:-40`: 0.104276 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:ss:-40`: 0.0772052 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:ss:-40`: 0.111046 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:ss:-40`: 0.0248861 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:ss:-40`: 0.136252 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:ss:-40`: 0.027424 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:ss:-40`: 0.765798 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:ss:-40`: 0.00406799 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:ss:-40`: 0.72622 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:ss:-40`: 0.00414582 (limit 1)
- `fit_id:sky130_fd_pr__pfet_01v8_hvt:l0.50:ss:-40`: 0.0375706 (limit 0.10)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:ss:-40`: none (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:ss:-40`: none (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:ss:-40`: 0.547397 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:ss:-40`: 0.0312738 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:ss:-40`: 0.297609 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:ss:-40`: 0.0213576 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:ss:-40`: 0.679709 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:ss:-40`: 0.0745734 (limit 1)
- `fit_class:sky130_fd_pr__nfet_01v8:ss:-40`: 0.107095 (limit 0.10)
- `fit_class:sky130_fd_pr__pfet_01v8_hvt:ss:-40`: 0.0558158 (limit 0.10)
- `fit_id:sky130_fd_pr__nfet_01v8:l0.15:ff:-40`: 0.0641648 (limit 0.10)
- `ispec_sq:sky130_fd_pr__nfet_01v8:l0.15:ff:-40`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:ff:-40`: 0.229072 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:ff:-40`: none (limit 1)
- `fit_id:sky130_fd_pr__pfet_01v8_hvt:l0.15:ff:-40`: -0.107349 (limit 0.10)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:ff:-40`: 0.851654 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:ff:-40`: 0.0128488 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:ff:-40`: -0.080515 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.15:ff:-40`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:ff:-40`: 0.14404 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:ff:-40`: none (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:ff:-40`: 0.552591 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:ff:-40`: 0.066657 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:ff:-40`: 0.298437 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:ff:-40`: 0.0817506 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:ff:-40`: 0.153471 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:ff:-40`: 0.0832378 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:ff:-40`: 0.176221 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:ff:-40`: 0.0611294 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:ff:-40`: 0.104379 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:ff:-40`: 0.0474758 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:ff:-40`: 0.824326 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:ff:-40`: 0.00794507 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:ff:-40`: 0.837171 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:ff:-40`: 0.00462219 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:ff:-40`: 0.514297 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:ff:-40`: 0.0239639 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:ff:-40`: 0.59145 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:ff:-40`: 0.0435204 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:ff:-40`: 0.508053 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:ff:-40`: 0.0316591 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.17:ff:-40`: -0.0357052 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.17:ff:-40`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:ff:-40`: 0.443664 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:ff:-40`: none (limit 1)
- `fit_class:sky130_fd_pr__nfet_01v8:ff:-40`: 0.0641648 (limit 0.10)
- `fit_class:sky130_fd_pr__pfet_01v8_hvt:ff:-40`: -0.107349 (limit 0.10)
- `fit_class:sky130_fd_pr__special_nfet_01v8:ff:-40`: -0.080515 (limit 0.10)
- `fit_id:sky130_fd_pr__nfet_01v8:l0.15:ff:100`: -0.0558237 (limit 0.10)
- `ispec_sq:sky130_fd_pr__nfet_01v8:l0.15:ff:100`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:ff:100`: 0.0757555 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:ff:100`: none (limit 1)
- `ispec_sq:sky130_fd_pr__pfet_01v8_hvt:l0.15:ff:100`: 0.152597 (limit 0.10)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:ff:100`: 0.656919 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:ff:100`: 0.0289318 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:ff:100`: -0.0752256 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.15:ff:100`: 0 (limit 0.10)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:ff:100`: none (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:ff:100`: 0.179667 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:ff:100`: 0.098555 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:ff:100`: 0.12602 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:ff:100`: 0.0510709 (limit 1)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:ff:100`: 0.046134 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:ff:100`: 0.0550783 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:ff:100`: 0.0554867 (limit 1)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:ff:100`: 0.0397906 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:ff:100`: 0.639076 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:ff:100`: 0.0190748 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:ff:100`: 0.7043 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:ff:100`: 0.0105766 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:ff:100`: 0.1723 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:ff:100`: 0.0614247 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:ff:100`: 0.284843 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:ff:100`: 0.0669842 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:ff:100`: 0.173594 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:ff:100`: 0.0512419 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.17:ff:100`: 0.0366869 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.17:ff:100`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:ff:100`: 0.195613 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:ff:100`: none (limit 1)
- `fit_class:sky130_fd_pr__nfet_01v8:ff:100`: -0.0807746 (limit 0.10)
- `fit_class:sky130_fd_pr__special_nfet_01v8:ff:100`: -0.0752256 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:-40`: 0.364238 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:tt:-40`: 0.0545172 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:-40`: 0.79893 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:-40`: 0.00910797 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:tt:-40`: 0.035024 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.15:tt:-40`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:tt:-40`: 0.482969 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:tt:-40`: none (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:tt:-40`: 0.757562 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:tt:-40`: 0.048391 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:tt:-40`: 0.264628 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:tt:-40`: 0.0880573 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:tt:-40`: 0.12816 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:tt:-40`: 0.0847512 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:tt:-40`: 0.140743 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:tt:-40`: 0.041964 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:tt:-40`: 0.123067 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:tt:-40`: 0.0361727 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:-40`: 0.769834 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:-40`: 0.00630198 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:-40`: 0.783552 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:-40`: 0.00494275 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:-40`: 0.509262 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:-40`: 0.0162131 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:-40`: 0.558532 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:-40`: 0.0407376 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:-40`: 0.421989 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:-40`: 0.0281247 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:tt:-40`: 0.644504 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:tt:-40`: 0.0489748 (limit 1)
- `fit_class:sky130_fd_pr__special_nfet_01v8:tt:-40`: 0.0380596 (limit 0.10)
- `fit_id:sky130_fd_pr__nfet_01v8:l0.15:tt:125`: 0.0289096 (limit 0.10)
- `ispec_sq:sky130_fd_pr__nfet_01v8:l0.15:tt:125`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:tt:125`: 0.188236 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:tt:125`: none (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:125`: 0.577101 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:tt:125`: 0.024214 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:tt:125`: -0.0280833 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.15:tt:125`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:tt:125`: 0.157007 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:tt:125`: none (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:tt:125`: 0.209457 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:tt:125`: 0.106214 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:tt:125`: 0.116406 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:tt:125`: 0.0382358 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:tt:125`: 0.0521438 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:tt:125`: 0.0313386 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:tt:125`: 0.0537251 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:tt:125`: 0.0303197 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:tt:125`: 0.06294 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:tt:125`: 0.0252038 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:125`: 0.555607 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:tt:125`: 0.0168878 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:125`: 0.567966 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:tt:125`: 0.0134129 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:125`: 0.139597 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:tt:125`: 0.0475656 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:125`: 0.196178 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:tt:125`: 0.0707001 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:125`: 0.0958895 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:tt:125`: 0.0321292 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:tt:125`: 0.173707 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:tt:125`: 0.0954113 (limit 1)
- `fit_class:sky130_fd_pr__nfet_01v8:tt:125`: -0.0636449 (limit 0.10)
- `fit_class:sky130_fd_pr__special_nfet_01v8:tt:125`: 0.0375921 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:sf:25`: 0.186192 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:sf:25`: 0.0645948 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:sf:25`: 0.771083 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:sf:25`: 0.00708637 (limit 1)
- `fit_id:sky130_fd_pr__special_nfet_01v8:l0.15:sf:25`: -0.0943456 (limit 0.10)
- `ispec_sq:sky130_fd_pr__special_nfet_01v8:l0.15:sf:25`: 0 (limit 0.10)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:sf:25`: -0.0849029 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:sf:25`: none (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:sf:25`: 0.411572 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:sf:25`: 0.101732 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:sf:25`: 0.148156 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:sf:25`: 0.0778209 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:sf:25`: 0.051191 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:sf:25`: 0.0674792 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:sf:25`: 0.0712559 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:sf:25`: 0.0417753 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:sf:25`: 0.063321 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:sf:25`: 0.0342217 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:sf:25`: 0.736155 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:sf:25`: 0.00542748 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:sf:25`: 0.746845 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:sf:25`: 0.00470018 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:sf:25`: 0.327983 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:sf:25`: 0.0254273 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:sf:25`: 0.410628 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:sf:25`: 0.0473722 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:sf:25`: 0.238452 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:sf:25`: 0.031981 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:sf:25`: 0.240881 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:sf:25`: 0.0730881 (limit 1)
- `fit_class:sky130_fd_pr__special_nfet_01v8:sf:25`: -0.0943456 (limit 0.10)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.15:fs:25`: 0.202762 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.15:fs:25`: 0.0692744 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.15:fs:25`: 0.742722 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.15:fs:25`: 0.0225488 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.15:fs:25`: 0.293226 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.15:fs:25`: 0.106099 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.18:fs:25`: 0.415029 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.18:fs:25`: 0.100106 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.25:fs:25`: 0.156874 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.25:fs:25`: 0.0710127 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l0.50:fs:25`: 0.0643579 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l0.50:fs:25`: 0.0581172 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l1.00:fs:25`: 0.0746841 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l1.00:fs:25`: 0.0371443 (limit 1)
- `weak_gmid:sky130_fd_pr__nfet_01v8:l2.00:fs:25`: 0.0595962 (limit 0.05)
- `lambda_c:sky130_fd_pr__nfet_01v8:l2.00:fs:25`: 0.032717 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.18:fs:25`: 0.722007 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.18:fs:25`: 0.0142683 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.25:fs:25`: 0.73757 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.25:fs:25`: 0.00993789 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l0.50:fs:25`: 0.313456 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l0.50:fs:25`: 0.0339592 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l1.00:fs:25`: 0.406464 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l1.00:fs:25`: 0.0565787 (limit 1)
- `weak_gmid:sky130_fd_pr__pfet_01v8_hvt:l2.00:fs:25`: 0.226964 (limit 0.05)
- `lambda_c:sky130_fd_pr__pfet_01v8_hvt:l2.00:fs:25`: 0.0421992 (limit 1)
- `weak_gmid:sky130_fd_pr__special_nfet_01v8:l0.17:fs:25`: 0.526869 (limit 0.05)
- `lambda_c:sky130_fd_pr__special_nfet_01v8:l0.17:fs:25`: 0.0865747 (limit 1)

## Histograms of the table check, per corner row

- tt:25: ![tt:25](table-vs-bsim4-tt_25.png)
- tt:100: ![tt:100](table-vs-bsim4-tt_100.png)
- ss:100: ![ss:100](table-vs-bsim4-ss_100.png)
- ss:-40: ![ss:-40](table-vs-bsim4-ss_-40.png)
- ff:-40: ![ff:-40](table-vs-bsim4-ff_-40.png)
- ff:100: ![ff:100](table-vs-bsim4-ff_100.png)
- tt:-40: ![tt:-40](table-vs-bsim4-tt_-40.png)
- tt:125: ![tt:125](table-vs-bsim4-tt_125.png)
- sf:25: ![sf:25](table-vs-bsim4-sf_25.png)
- fs:25: ![fs:25](table-vs-bsim4-fs_25.png)
