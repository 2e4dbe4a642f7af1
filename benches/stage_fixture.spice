* SUPPLIES
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* REFERENCES AND BIAS
* vcm (and vc, in each testbench) come through the 1 kOhm of their sources, and ibias from the
* bench's 10 uA source (bench_source.spice). In standby the pin opens and that source rests at its
* compliance, just above its supply.
rvc vc_source vc 1k
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 1k
vbench bench_supply 0 {vdd}
.include bench_source.spice
xibias bench_supply ibias bench_source

* LOADS
cloadp outp 0 2p
cloadn outn 0 2p
