AGAVE wake-up from standby

.param vc=0.3 sleep=10u
.csparam sleep={sleep}
.csparam stop={sleep + 300u}
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

* INPUTS
* 125 mV of DC differential input, so that the gain can be read from the outputs at any time.
vinp inp_source 0 0.6625
vinn inn_source 0 0.5375
rinp inp_source inp 100
rinn inn_source inn 100

* STANDBY
* pd is high through the transient operating point and until sleep, then falls in 10 ns.
vctl ctl_low 0 0
vpd pd 0 pwl(0 {vddd} {sleep} {vddd} {sleep + 10n} 0)
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low pd agave_core

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 0.5u $&stop

* SETTLED VALUES
* Each output's own value over the last 40 us. The 40 us before must agree within 0.1 mV and the
* common mode must lie within 5 mV of 0.6 V, or the figure is a failing 10000 us.
let late = stop - 40u
let early = stop - 80u
meas tran outp_end avg v(outp) from=$&late to=$&stop
meas tran outn_end avg v(outn) from=$&late to=$&stop
meas tran outp_before avg v(outp) from=$&early to=$&late
meas tran outn_before avg v(outn) from=$&early to=$&late
meas tran inp_end avg v(inp) from=$&late to=$&stop
meas tran inn_end avg v(inn) from=$&late to=$&stop
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_end = (outp_end - outn_end)/(inp_end - inn_end)
let drift = max(abs(outp_end - outp_before), abs(outn_end - outn_before))

* WAKE-UP
* The last time that the common mode lies outside 0.6 V +- 5 mV, either output outside 1 mV of
* its settled value, or the gain outside 1% of its own, counted from pd falling.
let common = (v(outp) + v(outn))/2
let outside = (abs(common - 0.6) gt 0.005) + (abs(v(outp) - outp_end) gt 0.001)
let outside = outside + (abs(v(outn) - outn_end) gt 0.001) + (abs(gain/gain_end - 1) gt 0.01)
let wake_up_us = (vecmax((outside gt 0)*time) - sleep)*1e6
let common_end = (outp_end + outn_end)/2
if drift > 1e-4 | abs(common_end - 0.6) > 0.005
  let wake_up_us = 10000
end
let settled_gain = -gain_end
let settled_common_mv = ((outp_end + outn_end)/2 - 0.6)*1000
let settled_drift_mv = drift*1000
print wake_up_us settled_gain settled_common_mv settled_drift_mv
.endc
.end
