AGAVE standby current

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 100
rinn inn_source inn 100

* STAGE
* pd is high from the start, so the transient operating point is the standby state. vibias
* reads the current into the pin.
vctl ctl_low 0 0
vpd pd 0 {vddd}
vibias ibias ibias_pin 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias_pin tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low pd agave_core

* DETECTOR ALONE
* A second vddd_detect on supplies of its own gives the detector's share of the figure.
vvdd_detect vdd_detect 0 {vdd}
vvddd_detect vddd_detect 0 {vddd}
xdetect vddd_detect ok_detect vdd_detect 0 vddd_detect
cdetect ok_detect 0 10f

.control
set num_threads=1
save i(vvdd) i(vvddd) i(vibias) i(vvdd_detect) i(vvddd_detect) v(ibias_pin) v(xdut.xbias.mid)
tran 0.5u 60u

* CURRENTS
* Averaged over the last 40 us, after the transient operating point.
meas tran vdd_a avg i(vvdd) from=20u to=60u
meas tran vddd_a avg i(vvddd) from=20u to=60u
meas tran ibias_a avg i(vibias) from=20u to=60u
meas tran detect_vdd_a avg i(vvdd_detect) from=20u to=60u
meas tran detect_vddd_a avg i(vvddd_detect) from=20u to=60u
let standby_vdd_ua = -vdd_a*1e6
let standby_vddd_ua = -vddd_a*1e6
let standby_ibias_ua = ibias_a*1e6
let standby_ua = standby_vdd_ua + standby_vddd_ua + standby_ibias_ua
let standby_detect_ua = -(detect_vdd_a + detect_vddd_a)*1e6
let standby_rest_ua = standby_ua - standby_detect_ua
print standby_ua standby_vdd_ua standby_vddd_ua standby_ibias_ua standby_detect_ua standby_rest_ua

* OPENER
* The pin and the node between the cascode and the switch.
meas tran ibias_pin_v find v(ibias_pin) at=60u
meas tran opener_mid_v find v(xdut.xbias.mid) at=60u
.endc
.end
