AGAVE through a 5 ms ramp of vdd

.param vc=0.3
.include ../cells/agave.spice
.include supply_fixture.spice
.include test_pins_parked.spice

* SUPPLIES
* vdd and the bench's source supply rise together from zero in 5 ms.
vvdd vdd 0 pwl(0 0 5m {vdd})
vbench bench 0 pwl(0 0 5m {vdd})

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xstage.vtr) v(xstage.amp_off)
tran 0.5u 5.3m uic

* HOLD
* Below its release the supply hold keeps the amplifier off, and the outputs follow the inputs
* through R_F and R_in. held_near_cm_vdd_v is the supply from which both stay within 50 mV of
* 0.6 V until the release.
meas tran t_release when v(xstage.amp_off)=0.5 fall=last
meas tran release_vdd_v find v(vdd) at=t_release
let held = time lt t_release
let away = (abs(v(outp) - 0.6) gt 0.05) + (abs(v(outn) - 0.6) gt 0.05)
let held_near_cm_vdd_v = vecmax((away gt 0)*held*v(vdd))
echo "held_near_cm_vdd_v = $&held_near_cm_vdd_v"

* SETTLING
* After the release, until both outputs stay within 5 mV of their own final values (the mean
* of the last 20 us), with the supply at that time. vtr is taken within 5 mV, because while
* vdd still ramps it lags its final value by about 2 mV.
meas tran outp_final avg v(outp) from=5.28m to=5.3m
meas tran outn_final avg v(outn) from=5.28m to=5.3m
meas tran vtr_final avg v(xstage.vtr) from=5.28m to=5.3m
let released = 1 - held
let missp = abs(v(outp) - outp_final)
let missn = abs(v(outn) - outn_final)
let miss = (missp + missn + abs(missp - missn))/2
let release_step_mv = vecmax(miss*released)*1e3
echo "release_step_mv = $&release_step_mv"
let outside = miss gt 0.005
let settle_vdd_v = vecmax(outside*v(vdd))
echo "settle_vdd_v = $&settle_vdd_v"
let settle_us = (vecmax(outside*time) - t_release)*1e6
echo "settle_us = $&settle_us"
let vtr_outside = abs(v(xstage.vtr) - vtr_final) gt 0.005
let vtr_settle_vdd_v = vecmax(vtr_outside*v(vdd))
echo "vtr_settle_vdd_v = $&vtr_settle_vdd_v"
.endc
.end
