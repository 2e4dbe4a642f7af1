AGAVE -3 dB frequency at both ends of vc

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

vinp inp_source 0 dc 0.6 ac 0.5
vinn inn_source 0 dc 0.6 ac 0.5 180
rinp inp_source inp 100
rinn inn_source inn 100

vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn outp outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* LOW END
alter vvc dc = 0.3
ac dec 100 100 1meg
let response = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
meas ac flat find response at=100
let corner = flat/sqrt(2)
meas ac f_low when response=corner fall=1

* HIGH END
alter vvc dc = 0.8
ac dec 100 100 1meg
let response = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
meas ac flat find response at=100
let corner = flat/sqrt(2)
meas ac f_high when response=corner fall=1

let f_low_khz = ac1.f_low/1e3
let f_high_khz = f_high/1e3
let ratio = f_high/ac1.f_low
print f_low_khz f_high_khz ratio
.endc
.end
