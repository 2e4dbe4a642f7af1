AGAVE with ibias arriving 100 us after vdd

.param vc=0.3
.include ../cells/agave.spice
.include supply_fixture.spice
.include test_pins_parked.spice

* SUPPLIES
* vdd rises in 20 us from zero. The bench's source gets its supply 100 us later, in 20 us.
vvdd vdd 0 pwl(0 0 20u {vdd})
vbench bench 0 pwl(0 0 100u 0 120u {vdd})

.control
set num_threads=1
save v(outp) v(outn) v(xstage.vtr)
tran 0.2u 400u uic

* SETTLING
* From the bias's arrival until both outputs stay within 5 mV of their own final values
* (the mean of the last 10 us), and vtr within 1 mV of its own.
meas tran outp_final avg v(outp) from=390u to=400u
meas tran outn_final avg v(outn) from=390u to=400u
meas tran vtr_final avg v(xstage.vtr) from=390u to=400u
let outside = (abs(v(outp) - outp_final) gt 0.005) + (abs(v(outn) - outn_final) gt 0.005)
let settle_us = (vecmax((outside gt 0)*time) - 100u)*1e6
echo "settle_us = $&settle_us"
let vtr_outside = abs(v(xstage.vtr) - vtr_final) gt 0.001
let vtr_settle_us = (vecmax(vtr_outside*time) - 100u)*1e6
echo "vtr_settle_us = $&vtr_settle_us"
.endc
.end
