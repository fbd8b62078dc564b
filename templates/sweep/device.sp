* forge-inversion device sweep: {{MODEL}} W={{W_UM}}um L={{L_UM}}um, section {{CORNER}}, {{TEMP}} C
* One ngspice session sweeps every bias point. The circuit holds 21 copies of
* the device, three a Vsb (sweep/device_vsb.sp): each copy has its own
* 0 V probe source on every terminal, hung from a gate rail, a drain rail and
* the bulk rail of its Vsb, and carries the unit small-signal source on the
* gate, the drain or the bulk. The copies meet only at the rails, each held
* by an ideal source: the matrix is block diagonal, each copy solves as the
* device alone would (the Newton iteration goes on until all have converged).
* One small-signal run at {{FREQ}} Hz a (Vgs, Vds) solves the operating point
* of all 21 copies (kept as a plot by the option keepopinfo: the terminal
* currents) and then their small-signal currents: real parts give terminal
* conductances, imaginary parts capacitances, of the 7 bias points at once.
* Source at 0 V; voltages are real terminal differences (pfet: negative).
.include "{{LIB}}"
.temp {{TEMP}}
.option reltol={{RELTOL}} abstol=1e-15 vntol=1e-9 gmin=1e-15 numdgt=12 keepopinfo
vgate gate 0 dc 0 ac 0
vdrain drain 0 dc 0 ac 0
{{VSB_BLOCKS}}
* junction instances: bare (ad=pd=0), area {{JA}} um2, perimeters {{JQD}} and {{JPD}} um
XJ0 j0d jg 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
XJA jad jg 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad={{JA}} as=0 pd=0 ps=0
XJP jpd jg 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd={{JPD}} ps=0
XJQ jqd jg 0 0 {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd={{JQD}} ps=0
vj0 j0d 0 dc 0 ac 0
vja jad 0 dc 0 ac 0
vjp jpd 0 dc 0 ac 0
vjq jqd 0 dc 0 ac 0
vjg jg 0 dc {{JVG}}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
* Each small-signal plot holds room for 1024 points a vector, some 4 MB in
* all, freed when the plots are destroyed. A 16 MB vector made and dropped
* first raises glibc's trim threshold (mallopt(3): the dynamic mmap
* threshold) above that, so the freed room is kept for the next run instead
* of going back to the system after every run. Measured (ngspice 45, glibc
* 2.41): with 30 or more copies the page faults took more time than the
* runs; with these 21 it changes nothing measurable and keeps that margin.
let warm = vector(2000000)
unlet warm
* points.txt: one line a (Vgs, Vds), Vgs outer: every branch current of the
* small-signal run (two columns each: real, imaginary), then, from the
* operating point, the gate, drain and bulk rails and the gate-excited
* copies' drain and source currents. The vector names head it once.
foreach vgs {{VGS_LIST}}
  alter vgate dc = $vgs
  foreach vds {{VDS_LIST}}
    alter vdrain dc = $vds
    ac lin 1 {{FREQ}} {{FREQ}}
    wrdata points.txt alli {{DC_VECTORS}}
    unset wr_vecnames
    destroy all
  end
end
* junctions: drain-bulk voltage swept with the channel off, one small-signal run a point
set wr_vecnames
setplot new
set store = $curplot
let jidx = vector({{NJPOINTS}})
let nj = {{NJPOINTS}}
let w = 2*pi*{{FREQ}}
let vj_v = vector(nj)
let cj0_v = vector(nj)
let cja_v = vector(nj)
let cjp_v = vector(nj)
let cjq_v = vector(nj)
let ij0_v = vector(nj)
let ija_v = vector(nj)
let m = 0
foreach vj {{VJ_LIST}}
  alter vj0 dc = $vj
  alter vja dc = $vj
  alter vjp dc = $vj
  alter vjq dc = $vj
  alter vj0 ac = 1
  alter vja ac = 1
  alter vjp ac = 1
  alter vjq ac = 1
  op
  set q0 = $curplot
  ac lin 1 {{FREQ}} {{FREQ}}
  set qa = $curplot
  setplot $store
  let vj_v[m] = $vj
  let cj0_v[m] = -imag({$qa}.vj0#branch)/w
  let cja_v[m] = -imag({$qa}.vja#branch)/w
  let cjp_v[m] = -imag({$qa}.vjp#branch)/w
  let cjq_v[m] = -imag({$qa}.vjq#branch)/w
  let ij0_v[m] = -{$q0}.vj0#branch
  let ija_v[m] = -{$q0}.vja#branch
  let m = m + 1
  destroy $q0 $qa
end
wrdata junction.txt vj_v cj0_v cja_v cjp_v cjq_v ij0_v ija_v
.endc
.end
