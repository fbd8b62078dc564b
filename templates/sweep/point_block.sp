alter vb dc = {{VB}}
alter vd dc = {{VDS}}
alter vg dc = {{VGS_P}}
op
set pp = $curplot
alter vg dc = {{VGS_M}}
op
set pm = $curplot
alter vg dc = {{VGS}}
op
set p0 = $curplot
setplot $store
let vgs_v[n] = {{VGS}}
let vds_v[n] = {{VDS}}
let vsb_v[n] = {{VSB}}
let id_v[n] = -{$p0}.vd#branch
let idp_v[n] = -{$pp}.vd#branch
let idm_v[n] = -{$pm}.vd#branch
let n = n + 1
destroy $p0 $pp $pm
