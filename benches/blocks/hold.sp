Supply hold: release and hold supplies on a slow triangle of vdd

* SUPPLY
* vdd rises from zero to the corner's value in 1.8 ms, stays there for 0.4 ms and falls back in
* 1.8 ms.
vdd vdd 0 pwl(0 0 1.8m {vdd} 2.2m {vdd} 4m 0)
vss vss 0 0

* REQUEST
* req, from the level shifter, is high for 50 us at the top.
vreq req 0 pwl(0 0 2.0m 0 2.001m {vdd} 2.05m {vdd} 2.051m 0)

xhold req amp_off vdd vss vss supply_hold
cload amp_off 0 50f ; op-amp's amp_off gates and wiring

.control
set num_threads=1
tran 1u 4m
meas tran release_v find v(vdd) when v(amp_off)=0.5 fall=1
meas tran hold_v find v(vdd) when v(amp_off)=0.5 rise=1 from=2.2m
meas tran released_v find v(amp_off) at=1.95m
meas tran requested_v find v(amp_off) at=2.03m
let ivdd = -i(vdd)
meas tran idd avg ivdd from=1.9m to=1.99m
let supply_ua = idd*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
