AGAVE differential response at one value of vc, for the datasheet plots

.param vc=0.3
.include ../../cells/agave.spice
.include ../stage_fixture.spice
.include ../test_pins_parked.spice
vvc vc_source 0 {vc}
.csparam vc_value={vc}

vinp inp_source 0 dc 0.6 ac 0.5
vinn inn_source 0 dc 0.6 ac 0.5 180
rinp inp_source inp 100
rinn inn_source inn 100

vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn)

* The operating point is found at vc = 0.3 V first and vc then moved, as in the pole testbench,
* because at tt and -40 C with vc = 0.8 V the transient method fails from zero.
alter vvc dc = 0.3
op
alter vvc dc = $&vc_value
ac dec 100 100 100meg

let response = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata response_record response

* -3 DB POINT
let magnitude = mag(response)
meas ac flat find magnitude at=100
let corner = flat/sqrt(2)
meas ac f3db when magnitude=corner fall=1
let f3db_khz = f3db/1e3
let vc_volts = vc_value
print vc_volts f3db_khz
.endc
.end
