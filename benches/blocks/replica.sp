Threshold replica: vtr - vcm against the unit's own extrapolated threshold, start-up and step

* SUPPLY AND BIAS STAND-IN
* Supply and reference current ramp together from zero, so the run shows the loop start up.
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ibn vdd nbias pwl(0 0 10u 10u)
xbn nbias nbias vss vss sg13_hv_nmos w=4u l=4u
ibp pbias vss pwl(0 0 10u 10u)
xbp pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u

* VCM
* A 20 mV step at 300 us shows the loop settle.
vvcm vcm_src 0 pwl(0 0.6 300u 0.6 300.1u 0.62)
rvcm vcm_src vcm 1k

* REPLICA AND ITS FOUR UNITS
* The core with its loop pairs joined, as the top level joins them
xrep d1 d2 d3 d4 g1 g2 g3 g4 rs vcm vtr nbias pbias vdd vss
+ xrep_z xrep_z xrep_n1s xrep_n1s vss vt_replica_core
xu1 d1 g1 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu2 d2 g2 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu3 d3 g3 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu4 d4 g4 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvtr vtr 0 2.5p ; four generator inputs and wiring

* EXTRACTION UNIT
* Source at 0.6 V, drain 1 mV above, gate swept, threshold from the peak of gm. It is the
* nominal unit (no mismatch of its own), so that a sample's error is the replica's.
vxd xd 0 0.601
vxs xs 0 0.6
vxg xg 0 1.5
xux xd xg xs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0

.control
set num_threads=1

* EXTRACTED THRESHOLD
dc vxg 0.8 3.0 2m
let gds = -i(vxd)/1m
let gm = deriv(gds)
let peak = 0.999*vecmax(gm)
meas dc vrise when gm=peak rise=1
meas dc vfall when gm=peak fall=1
let vpk = (vrise + vfall)/2
meas dc gpk find gds at=vpk
let vtn_ext_v = vpk - gpk/vecmax(gm) - 0.6
echo "vtn_ext_v = $&vtn_ext_v"
set vtn_ext = $&vtn_ext_v

* START-UP AND STEP
tran 0.1u 400u uic
let vrel = v(vtr) - v(vcm)
meas tran vtr_minus_vcm_v find vrel at=290u
let vtr_error_mv = (vtr_minus_vcm_v - $vtn_ext)*1e3
echo "vtr_error_mv = $&vtr_error_mv"
let vds = v(d1) - v(rs)
meas tran unit_vds_v find vds at=290u
meas tran idd avg i(vdd) from=250u to=290u
let supply_ua = -idd*1e6 - 20
echo "supply_ua = $&supply_ua"
meas tran start_peak_v max v(vtr) from=0 to=290u

* START-UP
* From the end of the supply ramp until vtr - vcm stays within 1 mV of its settled value.
let miss = abs(vrel - vtr_minus_vcm_v)
meas tran t_start when miss=1m fall=last from=10u to=290u
let startup_us = t_start*1e6 - 10
echo "startup_us = $&startup_us"

* STEP
* From the 20 mV step of vcm until vtr stays within 2% of its own step.
meas tran vtr_after find v(vtr) at=399u
meas tran vtr_before find v(vtr) at=299u
let vtr_step = vtr_after - vtr_before
let step_miss = abs(v(vtr) - vtr_after)/abs(vtr_step)
meas tran t_step when step_miss=0.02 fall=last from=300u to=399u
let settle_us = t_step*1e6 - 300
echo "settle_us = $&settle_us"
meas tran vtr_peak max v(vtr) from=300u to=399u
let step_overshoot_pct = (vtr_peak - vtr_after)/vtr_step*100
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
