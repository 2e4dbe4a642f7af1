AGAVE input-referred offset

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

* INPUTS AT THE COMMON MODE
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 100
rinn inn_source inn 100

* STAGE
vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
save v(outp) v(outn)
tran 1u 300u
let out_diff = v(outp) - v(outn)
meas tran out_offset avg out_diff from=250u to=300u
let offset_mv = out_offset/4*1000
print offset_mv
.endc
.end
