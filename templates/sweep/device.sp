* forge-inversion device sweep: {{MODEL}} W={{W_UM}}um L={{L_UM}}um, section {{CORNER}}, {{TEMP}} C
* One ngspice session loops over every bias point: Vsb outer, Vgs, Vds inner.
* At each point: an operating point (terminal currents) and three small-signal
* runs at {{FREQ}} Hz with a unit source on the gate, the drain and the bulk in
* turn; real parts give terminal conductances, imaginary parts capacitances.
* Source at 0 V; voltages are real terminal differences (pfet: negative).
.include "{{LIB}}"
.temp {{TEMP}}
.option reltol={{RELTOL}} abstol=1e-15 vntol=1e-9 gmin=1e-15 numdgt=12
X1 d g s b {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd d 0 dc 0 ac 0
vg g 0 dc 0 ac 0
vs s 0 dc 0 ac 0
vb b 0 dc 0 ac 0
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
setplot new
set store = $curplot
let idx = vector({{NPOINTS}})
let vgs_v = vector({{NPOINTS}})
let vds_v = vector({{NPOINTS}})
let vsb_v = vector({{NPOINTS}})
let id_v = vector({{NPOINTS}})
let is_v = vector({{NPOINTS}})
let ig_v = vector({{NPOINTS}})
let gm_v = vector({{NPOINTS}})
let gmis_v = vector({{NPOINTS}})
let gds_v = vector({{NPOINTS}})
let gmb_v = vector({{NPOINTS}})
let cgg_v = vector({{NPOINTS}})
let cdg_v = vector({{NPOINTS}})
let csg_v = vector({{NPOINTS}})
let cbg_v = vector({{NPOINTS}})
let cgd_v = vector({{NPOINTS}})
let cdd_v = vector({{NPOINTS}})
let csd_v = vector({{NPOINTS}})
let cbd_v = vector({{NPOINTS}})
let cgb_v = vector({{NPOINTS}})
let cdb_v = vector({{NPOINTS}})
let csb_v = vector({{NPOINTS}})
let cbb_v = vector({{NPOINTS}})
let w = 2*pi*{{FREQ}}
let n = 0
foreach vb {{VB_LIST}}
  alter vb dc = $vb
  foreach vgs {{VGS_LIST}}
    alter vg dc = $vgs
    foreach vds {{VDS_LIST}}
      alter vd dc = $vds
      op
      set p0 = $curplot
      alter vg ac = 1
      ac lin 1 {{FREQ}} {{FREQ}}
      set pg = $curplot
      alter vg ac = 0
      alter vd ac = 1
      ac lin 1 {{FREQ}} {{FREQ}}
      set pd = $curplot
      alter vd ac = 0
      alter vb ac = 1
      ac lin 1 {{FREQ}} {{FREQ}}
      set pb = $curplot
      alter vb ac = 0
      setplot $store
      let vgs_v[n] = $vgs
      let vds_v[n] = $vds
      let vsb_v[n] = -($vb)
      let id_v[n] = -{$p0}.vd#branch
      let is_v[n] = -{$p0}.vs#branch
      let ig_v[n] = -{$p0}.vg#branch
      let gm_v[n] = -real({$pg}.vd#branch)
      let gmis_v[n] = -real({$pg}.vs#branch)
      let gds_v[n] = -real({$pd}.vd#branch)
      let gmb_v[n] = -real({$pb}.vd#branch)
      let cgg_v[n] = -imag({$pg}.vg#branch)/w
      let cdg_v[n] = -imag({$pg}.vd#branch)/w
      let csg_v[n] = -imag({$pg}.vs#branch)/w
      let cbg_v[n] = -imag({$pg}.vb#branch)/w
      let cgd_v[n] = -imag({$pd}.vg#branch)/w
      let cdd_v[n] = -imag({$pd}.vd#branch)/w
      let csd_v[n] = -imag({$pd}.vs#branch)/w
      let cbd_v[n] = -imag({$pd}.vb#branch)/w
      let cgb_v[n] = -imag({$pb}.vg#branch)/w
      let cdb_v[n] = -imag({$pb}.vd#branch)/w
      let csb_v[n] = -imag({$pb}.vs#branch)/w
      let cbb_v[n] = -imag({$pb}.vb#branch)/w
      let n = n + 1
      destroy $p0 $pg $pd $pb
    end
  end
end
wrdata points.txt vgs_v vds_v vsb_v id_v is_v ig_v gm_v gmis_v gds_v gmb_v cgg_v cdg_v csg_v cbg_v cgd_v cdd_v csd_v cbd_v cgb_v cdb_v csb_v cbb_v
* junctions: drain-bulk voltage swept with the channel off, one small-signal run a point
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
