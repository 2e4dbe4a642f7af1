Generator and replica together: epsilon of a driven ten-unit string

* G is read with 20 mV across the string, centred on vcm, at vc = 0.3 V and then 0.8 V.
* k_string is the slope of G between those two points, as the tester takes it, and
* eps = G/k_string - vc. With that definition eps_low_mv and eps_high_mv are the same number.
* gate_err_low_mv and gate_err_high_mv give the gate itself against vcm + vc + V_TN, with V_TN
* extracted from an extra unit in this deck.

* SUPPLY AND BIAS STAND-IN
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ibn vdd nbias pwl(0 0 10u 10u)
xbn nbias nbias vss vss sg13_hv_nmos w=4u l=4u
ibp pbias vss pwl(0 0 10u 10u)
xbp pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u

* CONTROL INPUTS
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
vvc vc_src 0 pwl(0 0.3 300u 0.3 301u 0.8)
rvc vc_src vc 1k

* STRING ENDS
vsd sd 0 0.61
vss_str ss 0 0.59

* REPLICA AND ITS FOUR UNITS
* The core with its loop pairs joined, as the top level joins them
xrep d1 d2 d3 d4 g1 g2 g3 g4 rs vcm vtr nbias pbias vdd vss
+ xrep_z xrep_z xrep_n1s xrep_n1s vss vt_replica_core
xu1 d1 g1 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu2 d2 g2 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu3 d3 g3 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu4 d4 g4 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvtr vtr 0 1.5p ; three more generator inputs and wiring

* GENERATOR AND STRING
* The core with its loop pairs joined, as the top level joins them
xgen sd ss vc vtr vcm gs nbias pbias vdd vss
+ xgen_w xgen_w xgen_fvx xgen_fvx xgen_xf xgen_xf xgen_xc xgen_xc xgen_xo xgen_xo xgen_k vss vcfr_gen_core
xs0 sd gs n1 vss sg13_hv_nmos w=2u l=10u ad=0.68p pd=4.68u as=0.38p ps=2.38u
xs1 n1 gs n2 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs2 n2 gs n3 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs3 n3 gs n4 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs4 n4 gs n5 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs5 n5 gs n6 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs6 n6 gs n7 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs7 n7 gs n8 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs8 n8 gs n9 vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.38p ps=2.38u
xs9 n9 gs ss vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.38u as=0.68p ps=4.68u

* EXTRACTION UNIT
vxd xd 0 0.601
vxs xs 0 0.6
vxg xg 0 1.5
xux xd xg xs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
let vtn_ext = vpk - gpk/vecmax(gm) - 0.6
set vt = $&vtn_ext

* STRING CONDUCTANCE AT BOTH ENDS OF VC
tran 0.2u 600u uic
let gstr = -i(vsd)/20m
meas tran g_low find gstr at=295u
meas tran g_high find gstr at=595u
meas tran gate_low find v(gs) at=295u
meas tran gate_high find v(gs) at=595u
let k_string_uav2 = (g_high - g_low)/0.5*1e6
let eps_low_mv = (g_low/(k_string_uav2*1e-6) - 0.3)*1e3
let eps_high_mv = (g_high/(k_string_uav2*1e-6) - 0.8)*1e3
let gate_err_low_mv = (gate_low - 0.6 - 0.3 - $vt)*1e3
let gate_err_high_mv = (gate_high - 0.6 - 0.8 - $vt)*1e3
echo "k_string_uav2 = $&k_string_uav2"
echo "eps_low_mv = $&eps_low_mv"
echo "eps_high_mv = $&eps_high_mv"
echo "gate_err_low_mv = $&gate_err_low_mv"
echo "gate_err_high_mv = $&gate_err_high_mv"
.endc
.end
