AGAVE gain at 1 kHz

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

* INPUTS
* 100 Ohm a side, differential ac of 1 V about the common mode.
vinp inp_source 0 dc 0.6 ac 0.5
vinn inn_source 0 dc 0.6 ac 0.5 180
rinp inp_source inp 100
rinn inn_source inn 100

* STAGE
* The controller's eight lines and pd sit low, as after reset.
vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
let error_pct = (gain/4 - 1)*100
print gain error_pct
.endc
.end
