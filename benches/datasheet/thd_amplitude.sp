AGAVE distortion at 1 kHz against output amplitude, for the datasheet plot

.param vc=0.3 vpp=1
.include ../../cells/agave.spice
.include ../stage_fixture.spice
.include ../test_pins_parked.spice
vvc vc_source 0 {vc}
.csparam vpp_value={vpp}

* INPUTS
* vpp is the differential output that a gain of 4 would give, so each side carries vpp/16.
vinp inp_source 0 sin(0.6 {vpp/16} 1k 0 0 0)
vinn inn_source 0 sin(0.6 {vpp/16} 1k 0 0 180)
rinp inp_source inp 100
rinn inn_source inn 100

vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn)
tran 0.5u 4m 0 0.5u
let out_diff = v(outp) - v(outn)
wrdata thd_record out_diff
let vpp_volts = vpp_value
print vpp_volts
.endc
.end
