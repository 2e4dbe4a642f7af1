AGAVE through a 20 us dip of vdd to 1.0 V

.param vc=0.3
.include ../cells/agave.spice
.include supply_fixture.spice
.include test_pins_parked.spice

* SUPPLIES
* The stage starts from its operating point. vdd falls to 1.0 V in 1 us at 5 us, stays there
* for 20 us and returns in 1 us. The bench's source keeps its supply.
vvdd vdd 0 pwl(0 {vdd} 5u {vdd} 6u 1.0 26u 1.0 27u {vdd})
vbench bench 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(xstage.vtr)
tran 0.2u 140u

* RECOVERY
* From the end of the dip until both outputs stay within 5 mV of their own values before it,
* and vtr within 1 mV of its own.
meas tran outp_before find v(outp) at=4u
meas tran outn_before find v(outn) at=4u
meas tran vtr_before find v(xstage.vtr) at=4u
let outside = (abs(v(outp) - outp_before) gt 0.005) + (abs(v(outn) - outn_before) gt 0.005)
let recover_us = (vecmax((outside gt 0)*time) - 27u)*1e6
echo "recover_us = $&recover_us"
let vtr_outside = abs(v(xstage.vtr) - vtr_before) gt 0.001
let vtr_recover_us = (vecmax(vtr_outside*time) - 27u)*1e6
echo "vtr_recover_us = $&vtr_recover_us"
.endc
.end
