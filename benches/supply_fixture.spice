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
* 10 uA from the bench's own supply, with 20 MOhm across it. Its current falls to zero as the
* voltage across it falls below about 0.2 V, as a real source loses compliance (9.6 uA at 0.2 V,
* 1.4 uA at 0 V, 0.16 uA at -50 mV). The knee is a smooth softplus: a max() there gave NaN in
* the transient operating point and at the supply hold's release. An ideal source drives ibias
* far above vdd while vdd is low.
bibias bench ibias i = 10u*tanh(0.2*ln(1 + exp(v(bench, ibias)/0.02)))
ribias bench ibias 20meg

* STAGE
* The controller's lines stay low: every route open and the amplifier on.
xstage vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core
