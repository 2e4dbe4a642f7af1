AGAVE -3 dB frequency, stop band and input resistance at both ends of vc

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
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vinp) i(vinn)

* LOW END
alter vvc dc = 0.3
ac dec 100 100 100meg
let response = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
meas ac flat find response at=100
let corner = flat/sqrt(2)
meas ac f_low when response=corner fall=1
let line = flat/sqrt(1 + (frequency/f_low)^2)
let over_line = response/line
meas ac most_over max over_line from=$&f_low to=1meg
meas ac floor max response from=10meg to=90meg
let resistance = real((v(inp) - v(inn))/(i(vinn) - i(vinp)))*2
meas ac input_low find resistance at=1k
let one_pole_excess_db = 20*log10(most_over)
let stopband_rejection_db = 20*log10(flat/floor)
let input_resistance_kohm = input_low/1e3
print one_pole_excess_db stopband_rejection_db input_resistance_kohm

* HIGH END
alter vvc dc = 0.8
ac dec 100 100 100meg
let response = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
meas ac flat find response at=100
let corner = flat/sqrt(2)
meas ac f_high when response=corner fall=1
let line = flat/sqrt(1 + (frequency/f_high)^2)
let over_line = response/line
meas ac most_over max over_line from=$&f_high to=1meg
meas ac floor max response from=10meg to=90meg
let resistance = real((v(inp) - v(inn))/(i(vinn) - i(vinp)))*2
meas ac input_high find resistance at=1k
let one_pole_excess_db = 20*log10(most_over)
let stopband_rejection_db = 20*log10(flat/floor)
let input_resistance_kohm = input_high/1e3
print one_pole_excess_db stopband_rejection_db input_resistance_kohm

let f_low_khz = ac1.f_low/1e3
let f_high_khz = f_high/1e3
let ratio = f_high/ac1.f_low
print f_low_khz f_high_khz ratio
.endc
.end
