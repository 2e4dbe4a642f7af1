AGAVE recovery from a fourfold overload at 1 kHz

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

* INPUTS
* 62.5 mV a side gives 1 Vpp between the outputs. From 1 ms to 2 ms two delayed sines in series
* add three times that, so the overload starts and ends at zero crossings.
vinp inp_base 0 sin(0.6 62.5m 1k 0 0 0)
vinp_on inp_on inp_base sin(0 187.5m 1k 1m 0 0)
vinp_off inp_source inp_on sin(0 -187.5m 1k 2m 0 0)
vinn inn_base 0 sin(0.6 62.5m 1k 0 0 180)
vinn_on inn_on inn_base sin(0 187.5m 1k 1m 0 180)
vinn_off inn_source inn_on sin(0 -187.5m 1k 2m 0 180)
rinp inp_source inp 100
rinn inn_source inn 100

vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn)
tran 1u 3m 0 2u
let in_diff = v(inp) - v(inn)
let out_diff = v(outp) - v(outn)
wrdata overload_record in_diff out_diff
.endc
.end
