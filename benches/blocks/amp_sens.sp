Offset and common-mode error per millivolt of each threshold

.param vc_end = 0.3
* R_F at either end of vc at slow_cold, tt and fast_hot. Every corner pairs its process with a
* temperature (ss at -40 C, tt at 27 C, ff at 125 C), and R_F does not depend on vdd, so the
* resistors pick their value by temper.
.param rf_cold = {vc_end < 0.55 ? 0.93meg : 0.34meg}
.param rf_room = {vc_end < 0.55 ? 1.24meg : 0.45meg}
.param rf_hot = {vc_end < 0.55 ? 1.85meg : 0.67meg}

* SUPPLIES AND BIAS
vss vss 0 0
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
ribias vddb ibias 50meg
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
voff amp_off 0 0

* SOURCES, 100 OHM EACH
vsigp srcp 0 dc 0.6 ac 0.5
vsign srcn 0 dc 0.6 ac 0.5 180
rsp srcp inp 100
rsn srcn inn 100

* STAGE
rinp inp sump r={(temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room))/4}
rinn inn sumn r={(temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room))/4}
rfp sump outp r={temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room)}
rfn sumn outn r={temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room)}
* C_F is the stage's MIM capacitor, so it follows the cap corner, and 0.4 pF of channel share.
xcfp sump outp cap_cmim w=61u l=61u
xcfn sumn outn cap_cmim w=61u l=61u
cfp sump outp 0.4p
cfn sumn outn 0.4p
csump sump 0 1.7p
csumn sumn 0 1.7p
cloadp outp 0 2.7p
cloadn outn 0 2.7p

* LOOP PROBES
vprobep outp oap dc 0 ac 0
vproben outn oan dc 0 ac 0
iprobep 0 oap dc 0 ac 0
iproben 0 oan dc 0 ac 0

* BLOCKS
xamp sump sumn oap oan cmfb amp_off nbias pbias vdda vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdda vss cmfb
xbias ibias nbias pbias vddb vss vss vss bias

.control
set num_threads=1

* ONE MILLIVOLT ON EACH DEVICE IN TURN
* s_ is the input-referred offset and c_ the output common-mode error, in mV.
op
let offset_base = (v(outp) - v(outn))*1e3/5
let cm_base = ((v(outp) + v(outn))/2 - 0.6)*1e3
set offset_base = $&offset_base
set cm_base = $&cm_base
alter @n.xamp.xinp.nsg13_hv_pmos[delvto] = 1m
op
let s_amp_inp = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_amp_inp = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_amp_inp c_amp_inp
alter @n.xamp.xinp.nsg13_hv_pmos[delvto] = 0

alter @n.xamp.xfixp.nsg13_hv_nmos[delvto] = 1m
op
let s_amp_fixp = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_amp_fixp = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_amp_fixp c_amp_fixp
alter @n.xamp.xfixp.nsg13_hv_nmos[delvto] = 0

alter @n.xamp.xtrimp.nsg13_hv_nmos[delvto] = 1m
op
let s_amp_trimp = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_amp_trimp = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_amp_trimp c_amp_trimp
alter @n.xamp.xtrimp.nsg13_hv_nmos[delvto] = 0

alter @n.xamp.xdrvp.nsg13_hv_nmos[delvto] = 1m
op
let s_amp_drvp = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_amp_drvp = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_amp_drvp c_amp_drvp
alter @n.xamp.xdrvp.nsg13_hv_nmos[delvto] = 0

alter @n.xamp.xsrcp.nsg13_hv_pmos[delvto] = 1m
op
let s_amp_srcp = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_amp_srcp = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_amp_srcp c_amp_srcp
alter @n.xamp.xsrcp.nsg13_hv_pmos[delvto] = 0

alter @n.xamp.xtail.nsg13_hv_pmos[delvto] = 1m
op
let s_amp_tail = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_amp_tail = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_amp_tail c_amp_tail
alter @n.xamp.xtail.nsg13_hv_pmos[delvto] = 0

alter @n.xcmfb.xsensep.nsg13_hv_pmos[delvto] = 1m
op
let s_cmfb_sensep = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_cmfb_sensep = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_cmfb_sensep c_cmfb_sensep
alter @n.xcmfb.xsensep.nsg13_hv_pmos[delvto] = 0

alter @n.xcmfb.xrefa.nsg13_hv_pmos[delvto] = 1m
op
let s_cmfb_refa = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_cmfb_refa = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_cmfb_refa c_cmfb_refa
alter @n.xcmfb.xrefa.nsg13_hv_pmos[delvto] = 0

alter @n.xcmfb.xdiode.nsg13_hv_nmos[delvto] = 1m
op
let s_cmfb_diode = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_cmfb_diode = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_cmfb_diode c_cmfb_diode
alter @n.xcmfb.xdiode.nsg13_hv_nmos[delvto] = 0

alter @n.xcmfb.xout.nsg13_hv_nmos[delvto] = 1m
op
let s_cmfb_out = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_cmfb_out = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_cmfb_out c_cmfb_out
alter @n.xcmfb.xout.nsg13_hv_nmos[delvto] = 0

alter @n.xcmfb.xtaila.nsg13_hv_pmos[delvto] = 1m
op
let s_cmfb_taila = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_cmfb_taila = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_cmfb_taila c_cmfb_taila
alter @n.xcmfb.xtaila.nsg13_hv_pmos[delvto] = 0

alter @n.xbias.xm3.nsg13_hv_nmos[delvto] = 1m
op
let s_bias_m3 = (v(outp) - v(outn))*1e3/5 - $offset_base
let c_bias_m3 = ((v(outp) + v(outn))/2 - 0.6)*1e3 - $cm_base
print s_bias_m3 c_bias_m3
alter @n.xbias.xm3.nsg13_hv_nmos[delvto] = 0
.endc
.end
