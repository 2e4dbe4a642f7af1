Op-amp start-up on a supply ramp

.param vc_end = 0.3
* R_F at either end of vc at slow_cold, tt and fast_hot. Every corner pairs its process with a
* temperature (ss at -40 C, tt at 27 C, ff at 125 C), and R_F does not depend on vdd, so the
* resistors pick their value by temper.
.param rf_cold = {vc_end < 0.55 ? 0.93meg : 0.34meg}
.param rf_room = {vc_end < 0.55 ? 1.24meg : 0.45meg}
.param rf_hot = {vc_end < 0.55 ? 1.85meg : 0.67meg}
.param push = 0.2u

* SUPPLIES AND BIAS
vss vss 0 0
vdd vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias 10u
ribias vdd ibias 50meg
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* STAGE
voff amp_off 0 0
vsigp srcp 0 0.6
vsign srcn 0 0.6
rsp srcp inp 100
rsn srcn inn 100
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
xamp sump sumn outp outn cmfb amp_off nbias pbias vdd vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdd vss cmfb
xbias ibias nbias pbias vdd vss vss vss bias

.control
set num_threads=1
tran 20n 100u uic
let vid = abs(v(sump) - v(sumn))*1e3
let cm = abs((v(outp) + v(outn))/2 - 0.6)*1e3
let late = time*((vid gt 1) + (cm gt 1) gt 0)
let start_us = (vecmax(late) - 10e-6)*1e6
meas tran start_cm_mv find cm at=100u
print start_us
.endc
.end
