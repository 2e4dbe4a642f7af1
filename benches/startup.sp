AGAVE start-up with vdd first and with vddd first

.param vc=0.3
.include ../cells/agave.spice
.include bench_source.spice

* SHARED REFERENCES
* Each copy has its own 1 kOhm to vc and vcm, so that one copy's start-up current does not move
* the other's references.
vvc vc_source 0 {vc}
rvc_a vc_source vc_a 1k
rvc_b vc_source vc_b 1k
vvcm vcm_source 0 0.6
rvcm_a vcm_source vcm_a 1k
rvcm_b vcm_source vcm_b 1k
vvss vss 0 0
vctl ctl_low 0 0
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* VDD FIRST
* Each supply rises in 20 us, the second 50 us after the first. The controller's eight lines and pd
* stay low throughout, as the power-on reset holds it until vddd is valid. The bench's 10 uA source
* loses its compliance below about 0.2 V across it, as in the supply event testbenches.
vvdd_a vdd_a 0 pwl(0 0 20u {vdd})
vvddd_a vddd_a 0 pwl(0 0 50u 0 70u {vddd})
vbench_a bench_a 0 pwl(0 0 20u {vdd})
xibias_a bench_a ibias_a bench_source
rinp_a inp_source inp_a 100
rinn_a inn_source inn_a 100
rtfh_a tfh_a 0 1k
rtfl_a tfl_a 0 1k
rtsh_a tsh_a 0 1k
rtsl_a tsl_a 0 1k
cloadp_a outp_a 0 2p
cloadn_a outn_a 0 2p
xfirst vdd_a vddd_a vss inp_a inn_a outp_a outn_a amp_outp_a amp_outn_a amp_outp_a amp_outn_a vc_a vcm_a ibias_a tfh_a tfl_a tsh_a tsl_a
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

* VDDD FIRST
vvdd_b vdd_b 0 pwl(0 0 50u 0 70u {vdd})
vvddd_b vddd_b 0 pwl(0 0 20u {vddd})
vbench_b bench_b 0 pwl(0 0 50u 0 70u {vdd})
xibias_b bench_b ibias_b bench_source
rinp_b inp_source inp_b 100
rinn_b inn_source inn_b 100
rtfh_b tfh_b 0 1k
rtfl_b tfl_b 0 1k
rtsh_b tsh_b 0 1k
rtsl_b tsl_b 0 1k
cloadp_b outp_b 0 2p
cloadn_b outn_b 0 2p
xsecond vdd_b vddd_b vss inp_b inn_b outp_b outn_b amp_outp_b amp_outn_b amp_outp_b amp_outn_b vc_b vcm_b ibias_b tfh_b tfl_b tsh_b tsl_b
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
save v(outp_a) v(outn_a) v(outp_b) v(outn_b)
tran 0.2u 400u uic

* SETTLING
* The last time either output of a copy lies outside 0.6 V +- 5 mV, counted from the start of
* that copy's vdd ramp.
let outside_a = (abs(v(outp_a) - 0.6) gt 0.005) + (abs(v(outn_a) - 0.6) gt 0.005)
let outside_b = (abs(v(outp_b) - 0.6) gt 0.005) + (abs(v(outn_b) - 0.6) gt 0.005)
let settle_us = vecmax((outside_a gt 0)*time)*1e6
print settle_us
let settle_us = vecmax((outside_b gt 0)*time)*1e6 - 50
print settle_us
.endc
.end
