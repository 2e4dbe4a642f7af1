Op-amp outputs with amp_off high, leakage and recovery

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
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 50meg
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* LEAKAGE FIXTURE
* Both outputs are held by sources while amp_off is high. The second output
* follows the first or mirrors it about 0.6 V.
vofft offt 0 {vdd}
vint int 0 0.6
vhold hold 0 0.6
vleakp hold toutp 0
eholdn holdn 0 value = {v(hold)*sel + (1.2 - v(hold))*(1 - sel)}
.param sel = 1
vleakn holdn toutn 0
xampt int int toutp toutn cmfbt offt nbias pbias vdd vss opamp
xcmfbt toutp toutn vcm cmfbt nbias pbias vdd vss cmfb

* STAGE FOR RECOVERY
voff amp_off 0 pwl(0 0 1u 0 1.01u {vdd} 21u {vdd} 21.01u 0)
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
ipushp 0 outp pwl(0 0 2u 0 2.1u {push} 20u {push} 20.1u 0)
ipushn outn 0 pwl(0 0 2u 0 2.1u {push} 20u {push} 20.1u 0)
xamp sump sumn outp outn cmfb amp_off nbias pbias vdd vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdd vss cmfb
xbias ibias nbias pbias vdd vss vss vss bias

.control
set num_threads=1

* The op-amp alone finds its operating point by iteration, but the stage's transient method
* (optran in signoff/agave.toml) stops here with 'timestep too small', so ngspice's default is restored.
optran 1 1 1 100n 10u 0

* LEAKAGE, OUTPUTS TOGETHER AND APART
dc vhold 0.35 0.85 0.05
let lp = abs(i(vleakp))*1e9
let ln = abs(i(vleakn))*1e9
let leak_same_na = vecmax(lp) gt vecmax(ln) ? vecmax(lp) : vecmax(ln)
alterparam sel = 0
reset
optran 1 1 1 100n 10u 0
dc vhold 0.35 0.85 0.05
let lp = abs(i(vleakp))*1e9
let ln = abs(i(vleakn))*1e9
let leak_apart_na = vecmax(lp) gt vecmax(ln) ? vecmax(lp) : vecmax(ln)
let leak_na = dc1.leak_same_na gt leak_apart_na ? dc1.leak_same_na : leak_apart_na
print leak_na

* RECOVERY FROM A DIFFERENTIAL PUSH, THEN A COMMON-MODE PUSH
* The outputs return to 0.6 V with the stage's own R_F C_F time constant, so
* recovery is read at the summing nodes and on the common mode.
tran 10n 60u
let vid = abs(v(sump) - v(sumn))*1e3
let cm = abs((v(outp) + v(outn))/2 - 0.6)*1e3
let late = time*((vid gt 1) + (cm gt 1) gt 0)*(time gt 21e-6)
let settle_dm = vecmax(late)
set settle_dm = $&settle_dm
alter @ipushn[pwl] = [ 0 0 2u 0 2.1u -0.2u 20u -0.2u 20.1u 0 ]
tran 10n 60u
let vid = abs(v(sump) - v(sumn))*1e3
let cm = abs((v(outp) + v(outn))/2 - 0.6)*1e3
let late = time*((vid gt 1) + (cm gt 1) gt 0)*(time gt 21e-6)
let settle_cm = vecmax(late)
let both = vector(3)*0
let both[0] = settle_cm - 21e-6
let both[1] = $settle_dm - 21e-6
let recover_us = vecmax(both)*1e6
meas tran cm_end_mv find cm at=60u
print recover_us
.endc
.end
