VCFR array alone: conductance of each VCFR and the ratio of R_in to R_F1 + R_F2

.param vc=0.3
.param vcm=0.6
* Tight tolerances, because each conductance is a difference of two operating points 20 mV apart
.options reltol=1e-7 abstol=1e-16 vntol=1e-10

xarray inp inn sump sumn fbmidp fbmidn outp outn gate gate gate gate gate gate
+ rep_d1 vcm_node vcm_node vcm_node rep_g1 vss vss vss vcm_node vss vcfr_array
vss vss 0 0

* TERMINALS, EACH FROM ITS OWN SOURCE THROUGH 100 OHM
vinp inp_source 0 {vcm}
vsump sump_source 0 {vcm}
vfbmidp fbmidp_source 0 {vcm}
voutp outp_source 0 {vcm}
vinn inn_source 0 {vcm}
vsumn sumn_source 0 {vcm}
vfbmidn fbmidn_source 0 {vcm}
voutn outn_source 0 {vcm}
rinp inp_source inp 100
rsump sump_source sump 100
rfbmidp fbmidp_source fbmidp 100
routp outp_source outp 100
rinn inn_source inn 100
rsumn sumn_source sumn 100
rfbmidn fbmidn_source fbmidn 100
routn outn_source outn 100

* REPLICA UNIT 1 READS THE THRESHOLD; THE OTHER THREE ARE OFF
vcm vcm_source 0 {vcm}
rcm vcm_source vcm_node 100
vrepd rep_d1_source 0 {vcm + 1m}
rrepd rep_d1_source rep_d1 100
vrepg rep_g1 0 1.5

* ONE GATE SOURCE FOR ALL SIX VCFRS
vvc vc_node 0 {vc}
vgate gate 0 1.8

.control
set num_threads=1

* THRESHOLD OF A DRAWN UNIT AT THE COMMON MODE (MAX-GM EXTRAPOLATION)
* The peak of gm is flat, so its place is the mean of the two crossings just below it.
dc vrepg 0.8 3.0 2m
let gds = -i(vrepd)/(v(rep_d1) - v(vcm_node))
let gm = deriv(gds)
let peak = 0.999*vecmax(gm)
meas dc vrise when gm=peak rise=1
meas dc vfall when gm=peak fall=1
let vpk = (vrise + vfall)/2
meas dc gpk find gds at=vpk
let vt_v = vpk - gpk/vecmax(gm) - v(vcm_node)[0]

* SAME OVERDRIVE ON EVERY GATE
let vgate_v = v(vcm_node)[0] + vt_v + v(vc_node)[0]
alter vgate dc = vgate_v
alter vrepg dc = 0

* FORWARD: inputs 10 mV up, outputs 10 mV down, so each VCFR of a half has the same sign across it
alter vinp dc = 0.61
alter vinn dc = 0.61
alter vfbmidp dc = 0.595
alter vfbmidn dc = 0.595
alter voutp dc = 0.59
alter voutn dc = 0.59
op
let fi_inp = -i(vinp)
let fi_fp2 = i(voutp)
let fi_fp1 = i(voutp) + i(vfbmidp)
let fi_inn = -i(vinn)
let fi_fn2 = i(voutn)
let fi_fn1 = i(voutn) + i(vfbmidn)
let fv_inp = v(inp) - v(sump)
let fv_fp1 = v(sump) - v(fbmidp)
let fv_fp2 = v(fbmidp) - v(outp)
let fv_inn = v(inn) - v(sumn)
let fv_fn1 = v(sumn) - v(fbmidn)
let fv_fn2 = v(fbmidn) - v(outn)

* REVERSE: every sign turned, so leakage and the body-effect shift cancel in the difference
alter vinp dc = 0.59
alter vinn dc = 0.59
alter vfbmidp dc = 0.605
alter vfbmidn dc = 0.605
alter voutp dc = 0.61
alter voutn dc = 0.61
op
let g_inp_us = 1e6*(op1.fi_inp + i(vinp))/(op1.fv_inp - (v(inp) - v(sump)))
let g_fbp1_us = 1e6*(op1.fi_fp1 - i(voutp) - i(vfbmidp))/(op1.fv_fp1 - (v(sump) - v(fbmidp)))
let g_fbp2_us = 1e6*(op1.fi_fp2 - i(voutp))/(op1.fv_fp2 - (v(fbmidp) - v(outp)))
let g_inn_us = 1e6*(op1.fi_inn + i(vinn))/(op1.fv_inn - (v(inn) - v(sumn)))
let g_fbn1_us = 1e6*(op1.fi_fn1 - i(voutn) - i(vfbmidn))/(op1.fv_fn1 - (v(sumn) - v(fbmidn)))
let g_fbn2_us = 1e6*(op1.fi_fn2 - i(voutn))/(op1.fv_fn2 - (v(fbmidn) - v(outn)))
let vt_v = dc1.vt_v

* R_in AGAINST R_F1 + R_F2 IN SERIES, AGAINST 4
let g_fp = 1/(1/g_fbp1_us + 1/g_fbp2_us)
let g_fn = 1/(1/g_fbn1_us + 1/g_fbn2_us)
let ratio_error_pct = 100*(g_inp_us/g_fp/4 - 1)
print vt_v g_inp_us g_fbp1_us g_fbp2_us ratio_error_pct
let ratio_error_pct = 100*(g_inn_us/g_fn/4 - 1)
print g_inn_us g_fbn1_us g_fbn2_us ratio_error_pct
.endc
.end
