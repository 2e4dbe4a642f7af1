AGAVE differential and common-mode loop gain

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

vinp inp_source 0 dc 0.6 ac 0
vinn inn_source 0 dc 0.6 ac 0
rinp inp_source inp 100
rinn inn_source inn 100

* LOOP PROBES
* The loop is opened between the op-amp's outputs and everything they drive, the output filter
* included.
vprobe_p amp_outp opamp_outp dc 0 ac 0
vprobe_n amp_outn opamp_outn dc 0 ac 0
iprobe_p 0 amp_outp dc 0 ac 0
iprobe_n 0 amp_outn dc 0 ac 0

vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn opamp_outp opamp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
set wr_singlescale
save v(opamp_outp) v(opamp_outn) v(amp_outp) v(amp_outn) i(vprobe_p) i(vprobe_n) v(xdut.sump) v(xdut.sumn)

* DIFFERENTIAL, VOLTAGE THEN CURRENT
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 100 10m 1g
wrdata loop_dm_v v(opamp_outp) v(opamp_outn) v(amp_outp) v(amp_outn) i(vprobe_p) i(vprobe_n) v(xdut.sump) v(xdut.sumn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 100 10m 1g
wrdata loop_dm_i v(opamp_outp) v(opamp_outn) v(amp_outp) v(amp_outn) i(vprobe_p) i(vprobe_n) v(xdut.sump) v(xdut.sumn)

* COMMON MODE, VOLTAGE THEN CURRENT
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 0
ac dec 100 10m 1g
wrdata loop_cm_v v(opamp_outp) v(opamp_outn) v(amp_outp) v(amp_outn) i(vprobe_p) i(vprobe_n) v(xdut.sump) v(xdut.sumn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 0
ac dec 100 10m 1g
wrdata loop_cm_i v(opamp_outp) v(opamp_outn) v(amp_outp) v(amp_outn) i(vprobe_p) i(vprobe_n) v(xdut.sump) v(xdut.sumn)

* DIFFERENTIAL, DRIVEN AT THE INPUTS, FOR THE LOADED GBW
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 100 10m 1g
wrdata loop_dm_n v(opamp_outp) v(opamp_outn) v(amp_outp) v(amp_outn) i(vprobe_p) i(vprobe_n) v(xdut.sump) v(xdut.sumn)
.endc
.end
