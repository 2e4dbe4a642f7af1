Op-amp gain across the output swing and the input common-mode range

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
* The differential drive is split about the common-mode source vin_cm.
vincm incm 0 0.6
vdiff diff 0 0
esigp srcp incm diff 0 -0.5
esign srcn incm diff 0 0.5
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

* BLOCKS
xamp sump sumn outp outn cmfb amp_off nbias pbias vdda vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdda vss cmfb
xbias ibias nbias pbias vddb vss vss vss bias

.control
set num_threads=1

* The op-amp alone finds its operating point by iteration, but the stage's transient method
* (optran in signoff/agave.toml) stops here with 'timestep too small', so ngspice's default is restored.
optran 1 1 1 100n 10u 0

* OUTPUTS FROM 0.3 TO 0.9 V
dc vdiff -0.15 0.15 2m
let vod = v(outp) - v(outn)
let vid = v(sump) - v(sumn)
let gain = abs(deriv(vod)/deriv(vid))
let swing_gain_db = db(vecmin(gain))
let swing_low = vecmin(v(outp))
let swing_high = vecmax(v(outp))
let cm = ((v(outp) + v(outn))/2 - 0.6)*1e3
let swing_cm_error_mv = vecmax(abs(cm))
meas dc cm_1vpp_mv find cm at=0.125
print swing_gain_db swing_low swing_high swing_cm_error_mv

* SUMMING NODES FROM 0.5 TO 0.7 V
* The summing nodes sit at 0.8 of the input common mode plus 0.12 V.
alter vdiff dc = 0.01
dc vincm 0.475 0.725 5m
let vod = v(outp) - v(outn)
let vid = v(sump) - v(sumn)
let gain = abs(vod/vid)
let icm_gain_db = db(vecmin(gain))
let cm = abs((v(outp) + v(outn))/2 - 0.6)*1e3
let icm_cm_error_mv = vecmax(cm)
print icm_gain_db icm_cm_error_mv
.endc
.end
