* REFERENCES AND INPUTS
* vc, vcm, vddd and the inputs are there from the start. Only vdd and the bench's current
* source move.
vvc vc_source 0 {vc}
rvc vc_source vc 1k
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 1k
vvss vss 0 0
vvddd vddd 0 {vddd}
vctl ctl_low 0 0
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 100
rinn inn_source inn 100
cloadp outp 0 2p
cloadn outn 0 2p

* BENCH CURRENT SOURCE
* 10 uA that loses its compliance below about 0.2 V (bench_source.spice).
.include bench_source.spice
xibias bench ibias bench_source

* STAGE
* The controller's lines and pd stay low: every route open and the amplifier on.
xstage vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core
