AGAVE losing vddd in standby

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

* INPUTS
* 125 mV of DC differential input, reversed in 1 us at 200 us, so that the gain can be read
* without the offset.
vinp inp_source 0 pwl(0 0.6625 200u 0.6625 201u 0.5375)
vinn inn_source 0 pwl(0 0.5375 200u 0.5375 201u 0.6625)
rinp inp_source inp 100
rinn inn_source inn 100

* VDDD COLLAPSE
* The stage starts in standby. vddd falls to 0 V in 1 us at 10 us and stays there, and pd, driven
* from the same domain, falls with it. The detector then drops vdd_ok and the stage must run.
vcollapse vddd vddd_stage pwl(0 0 10u 0 11u {vddd})
vctl ctl_low 0 0
xdut vdd vddd_stage vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low vddd_stage agave_core

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 0.2u 400u

* GAIN AFTER RECOVERY
* From the last 40 us of each polarity, the stage inverting. The 40 us before the first window must agree within
* 0.1 mV, or the stage had not settled and the figure is a failing 100%.
meas tran outp_plus avg v(outp) from=160u to=200u
meas tran outn_plus avg v(outn) from=160u to=200u
meas tran outp_before avg v(outp) from=120u to=160u
meas tran outn_before avg v(outn) from=120u to=160u
meas tran inp_plus avg v(inp) from=160u to=200u
meas tran inn_plus avg v(inn) from=160u to=200u
meas tran outp_minus avg v(outp) from=360u to=400u
meas tran outn_minus avg v(outn) from=360u to=400u
meas tran inp_minus avg v(inp) from=360u to=400u
meas tran inn_minus avg v(inn) from=360u to=400u
let gain = -((outp_plus - outn_plus) - (outp_minus - outn_minus))/((inp_plus - inn_plus) - (inp_minus - inn_minus))
let gain_error_pct = (gain/4 - 1)*100
let drift = max(abs(outp_plus - outp_before), abs(outn_plus - outn_before))
if drift > 1e-4
  let gain_error_pct = 100
end

* RECOVERY
* From the start of the collapse until the common mode stays within 0.6 V +- 5 mV and each
* output within 1 mV of its value in the first window. The testbench reads up to 110 us: a stage
* still outside at 120 us, or settled with its common mode outside, gets a failing 10000 us.
let common = (v(outp) + v(outn))/2
let outside = (abs(common - 0.6) gt 0.005) + (abs(v(outp) - outp_plus) gt 0.001) + (abs(v(outn) - outn_plus) gt 0.001)
let outside = outside*(time lt 200u)
let last_outside = vecmax((outside gt 0)*time)
let recover_us = (last_outside - 10u)*1e6
let common_plus = (outp_plus + outn_plus)/2
if drift > 1e-4 | last_outside > 120u | abs(common_plus - 0.6) > 0.005
  let recover_us = 10000
end
print gain_error_pct recover_us
.endc
.end
