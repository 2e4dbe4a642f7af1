Op-amp and CMFB in the closed stage with ideal R and C stand-ins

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
* Node and probe names follow the stage's loop testbench, so measure/loop_gain.py reads both.
vprobe_p outp amp_outp dc 0 ac 0
vprobe_n outn amp_outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* BLOCKS
xamp sump sumn amp_outp amp_outn cmfb amp_off nbias pbias vdda vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdda vss cmfb
xbias ibias nbias pbias vddb vss vss vss bias

.control
set num_threads=1

* OPERATING POINT
* The offset is referred to the op-amp input through the noise gain of 5.
op
let supply_ua = -i(vdda)*1e6
let bias_ua = -i(vddb)*1e6 - 10
let cm_error_mv = ((v(outp) + v(outn))/2 - 0.6)*1e3
let offset_mv = (v(outp) - v(outn))*1e3/5
print supply_ua bias_ua cm_error_mv offset_mv

* LOADED OP-AMP GAIN
ac dec 20 1 1g
let aol_db = db((v(amp_outp) - v(amp_outn))/(v(sump) - v(sumn)))
meas ac dc_gain_db find aol_db at=1

* LOOP GAIN
* Voltage then current injection for each mode; the post works out the margins and the GBW.
set wr_singlescale
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 100 10m 1g
wrdata loop_dm_v v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 100 10m 1g
wrdata loop_dm_i v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 0
ac dec 100 10m 1g
wrdata loop_cm_v v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 0
ac dec 100 10m 1g
wrdata loop_cm_i v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)

* DRIVEN AT THE INPUTS, FOR THE LOADED GBW
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 180
ac dec 100 10m 1g
wrdata loop_dm_n v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
.endc
.end
