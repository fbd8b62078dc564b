* forge-inversion test deck (tests/fit_corners.test): the channel (source
* terminal) current of one kit device at Vsb = 0 and |Vds| = the supply, by
* operating points at each gate voltage of VG_LIST, for Gm UT/ID by central
* differences of ln ich, independent of the tables' small-signal runs.
* The kit's model library loaded with its section, as a user would.
.lib "@LIB@" @CORNER@
.temp @TEMP@
.option reltol=1e-8 abstol=1e-22 vntol=1e-11 gmin=1e-15 numdgt=12
X1 d g s b @MODEL@ w=@W_UM@ l=@L_UM@ ad=0 as=0 pd=0 ps=0
vd d 0 dc @VDS@
vg g 0 dc 0
vs s 0 dc 0
vb b 0 dc 0
.control
set wr_singlescale
set wr_vecnames
setplot new
set store = $curplot
let vg_v = vector(@N@)
let is_v = vector(@N@)
let n = 0
foreach v @VG_LIST@
  alter vg dc = $v
  op
  set p0 = $curplot
  setplot $store
  let vg_v[n] = $v
  let is_v[n] = -{$p0}.vs#branch
  let n = n + 1
  destroy $p0
end
wrdata direct.txt vg_v is_v
.endc
.end
