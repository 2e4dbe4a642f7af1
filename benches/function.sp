AGAVE whole stage in transient, controller running, vc stepped from 0.3 to 0.8 V

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice

* INPUTS
vinp inp_source 0 sin(0.6 62.5m 1k 0 0 0)
vinn inn_source 0 sin(0.6 62.5m 1k 0 0 180)
rinp inp_source inp 100
rinn inn_source inn 100

* VC STEP
* vc rises from 0.3 to 0.8 V at 3.1 ms in 10 us, between the two gain windows.
vvc vc_source 0 pwl(0 {vc} 3.1m {vc} 3.11m {vc + 0.5})

* CONTROLLER PINS
* Reset is released after 20 us; tck runs at 250 kHz with tcs_n high, so the routes stay open.
vrst rst_n 0 pwl(0 0 20u 0 20.01u {vddd})
vtck tck 0 pulse(0 {vddd} 1u 10n 10n 1.99u 4u)
vtcs tcs_n 0 {vddd}
vtdi tdi 0 0
rtdo tdo 0 1meg
vpd pd 0 0

xdut vdd vddd vss inp inn outp outn vc vcm ibias tfh tfl tsh tsl tck tcs_n tdi tdo rst_n pd agave

.control
set num_threads=1
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn) v(vc) v(xdut.xcore.route1) v(xdut.xcore.amp_off)
tran 0.5u 5.5m 0 1u
let in_diff = v(inp) - v(inn)
let out_diff = v(outp) - v(outn)
wrdata function_record in_diff out_diff
meas tran vc_low find v(vc) at=3m
meas tran vc_high find v(vc) at=5m
meas tran routes_closed max v(xdut.xcore.route1) from=0 to=5.5m
.endc
.end
