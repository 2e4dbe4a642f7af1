AGAVE distortion at 1 kHz and 1 Vpp differential output

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

* INPUTS
* 62.5 mV a side gives 1 Vpp between the outputs at a gain of 4.
vinp inp_source 0 sin(0.6 62.5m 1k 0 0 0)
vinn inn_source 0 sin(0.6 62.5m 1k 0 0 180)
rinp inp_source inp 100
rinn inn_source inn 100

vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn)
tran 0.5u 3m 0 0.5u
let out_diff = v(outp) - v(outn)
wrdata thd_record out_diff
.endc
.end
