AGAVE supply power at idle

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 100
rinn inn_source inn 100

* CONTROLLER PINS
* Reset is released at 20 us, and tck stays low with tcs_n high.
vrst rst_n 0 pwl(0 0 20u 0 20.01u {vddd})
vtck tck 0 0
vtcs tcs_n 0 {vddd}
vtdi tdi 0 0
rtdo tdo 0 1meg
vpd pd 0 0

xdut vdd vddd vss inp inn outp outn vc vcm ibias tfh tfl tsh tsl tck tcs_n tdi tdo rst_n pd agave

.control
set num_threads=1
save i(vvdd) i(vvddd) v(vdd) v(vddd)
tran 0.5u 200u
let power = -(i(vvdd)*v(vdd) + i(vvddd)*v(vddd))
meas tran idle_power avg power from=150u to=200u
let supply_mw = idle_power*1000
print supply_mw
.endc
.end
