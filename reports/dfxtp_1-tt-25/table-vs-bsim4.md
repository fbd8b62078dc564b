# Tables against direct BSIM4 at unseen bias points

Made by `forge-inversion check-tables -out run` (the specification, section 5.1).
Each table: 40 bias points drawn with seed 130, none within 2 mV of a stored
value; the kit subcircuit run directly in ngspice (gm as a central difference of the
operating-point current, +-1 mV), the table read by its C2 spline. Bound: the larger of
0.05 x |reference| and 1e-9 A
(1e-9 A/V for gm). The figure is the worst error / bound.

| device | id worst err/bound | gm worst err/bound | verdict |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8:w0.42:l0.15:tt:25 | 0.00917 | 0.0126 | PASS |
| sky130_fd_pr__nfet_01v8:w0.42:l0.18:tt:25 | 0.00607 | 0.0208 | PASS |
| sky130_fd_pr__nfet_01v8:w0.42:l0.25:tt:25 | 0.00951 | 0.0181 | PASS |
| sky130_fd_pr__nfet_01v8:w0.42:l0.50:tt:25 | 0.0138 | 0.0185 | PASS |
| sky130_fd_pr__nfet_01v8:w0.42:l1.00:tt:25 | 0.0111 | 0.0213 | PASS |
| sky130_fd_pr__nfet_01v8:w0.42:l2.00:tt:25 | 0.009 | 0.0203 | PASS |
| sky130_fd_pr__nfet_01v8:w0.64:l0.15:tt:25 | 0.00546 | 0.00829 | PASS |
| sky130_fd_pr__nfet_01v8:w0.65:l0.15:tt:25 | 0.0054 | 0.00822 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.15:tt:25 | 0.00493 | 0.012 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.18:tt:25 | 0.00442 | 0.00622 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.25:tt:25 | 0.0116 | 0.0213 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.42:l0.50:tt:25 | 0.0136 | 0.0284 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.42:l1.00:tt:25 | 0.0217 | 0.0203 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.42:l2.00:tt:25 | 0.0148 | 0.0316 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.64:l0.15:tt:25 | 0.00532 | 0.0117 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.75:l0.15:tt:25 | 0.00587 | 0.00912 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w0.84:l0.15:tt:25 | 0.00619 | 0.00425 | PASS |
| sky130_fd_pr__pfet_01v8_hvt:w1.00:l0.15:tt:25 | 0.00661 | 0.0072 | PASS |
| sky130_fd_pr__special_nfet_01v8:w0.36:l0.15:tt:25 | 0.00844 | 0.012 | PASS |
| sky130_fd_pr__special_nfet_01v8:w0.36:l0.17:tt:25 | 0.00672 | 0.0133 | PASS |
| sky130_fd_pr__special_nfet_01v8:w0.39:l0.15:tt:25 | 0.00739 | 0.0108 | PASS |

![histogram](table-vs-bsim4.png)

Points: table-vs-bsim4.tsv.
