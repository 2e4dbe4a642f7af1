* LOOP PAIRS JOINED
* The generator and replica cores are the drawn and listed cells. Their inner loops come out as
* pairs of ports so that the loop testbenches can open each loop between a node and the gates it
* drives; here each pair is joined, and the generator's servo node k stays inside.
.subckt vcfr_gen d s vc vtr vcm g nbias pbias vdd vss standby
xcore d s vc vtr vcm g nbias pbias vdd vss w w fvx fvx xf xf xc xc xo xo k standby vcfr_gen_core
.ends vcfr_gen

.subckt vt_replica rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vcm vtr nbias pbias vdd vss standby
xcore rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vcm vtr nbias pbias vdd vss z z n1s n1s standby vt_replica_core
.ends vt_replica

.subckt agave_core vdd vddd vss inp inn outp outn amp_outp amp_outn opamp_outp opamp_outn vc vcm ibias
+ tfh tfl tsh tsl ctl_route1 ctl_route2 ctl_route3 ctl_route4 ctl_route5 ctl_route6 ctl_route7 ctl_amp_off pd

* The op-amp's own output pins (opamp_outp, opamp_outn) come out apart from the nodes that they
* drive (amp_outp, amp_outn: R_F2, C_F, the CMFB, the mux, the generators and the output filter),
* so that the loop testbench can open the loop there. Every other user joins them outside. The
* pins outp and outn are the filter's outputs.

* BIAS AND THRESHOLD REPLICA
xbias ibias nbias pbias vdd vss standby vddd bias
xreplica rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vcm vtr nbias pbias vdd vss standby vt_replica

* VCFR ARRAY
xarray inp inn sump sumn fbmidp fbmidn amp_outp amp_outn g_inp g_inn g_fbp1 g_fbp2 g_fbn1 g_fbn2
+ rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vss vcfr_array

* GATE GENERATORS
* Each reads the two terminals of its own VCFR.
xgen_inp inp sump vc vtr vcm gd_inp nbias pbias vdd vss standby vcfr_gen
xgen_inn inn sumn vc vtr vcm gd_inn nbias pbias vdd vss standby vcfr_gen
xgen_fbp1 fbmidp sump vc vtr vcm g_fbp1 nbias pbias vdd vss standby vcfr_gen
xgen_fbp2 amp_outp fbmidp vc vtr vcm g_fbp2 nbias pbias vdd vss standby vcfr_gen
xgen_fbn1 fbmidn sumn vc vtr vcm g_fbn1 nbias pbias vdd vss standby vcfr_gen
xgen_fbn2 amp_outn fbmidn vc vtr vcm g_fbn2 nbias pbias vdd vss standby vcfr_gen

* R_IN GATE FILTER
* R_in's gate follows the input through its generator, and couples it to the summing node
* through the channel. A lag of tens of degrees near 1 MHz turns that coupling into conductance
* and lifts the response up to 6 dB over one pole. Behind this RC the gate stops following above
* about 60 kHz (with the gate's own 4.8 pF), and the response stays within 1.5 dB of one pole.
xrgp gd_inp g_inp vss rppd w=0.5u l=500u ; 260 kOhm
xrgn gd_inn g_inn vss rppd w=0.5u l=500u
xcgp g_inp vss cap_cmim w=58u l=58u ; 5 pF
xcgn g_inn vss cap_cmim w=58u l=58u

* AMPLIFIER
xamp sump sumn opamp_outp opamp_outn cmfb amp_off nbias pbias vdd vss opamp
xcmfb amp_outp amp_outn vcm cmfb nbias pbias vdd vss cmfb

* FEEDBACK CAPACITORS
* Top plate on the summing node, so the bottom plate's substrate capacitance loads the output instead.
xcfp sump amp_outp cap_cmim w=61u l=61u ; 5.6 pF, pole at 22 kHz with vc = 0.3 V at tt
xcfn sumn amp_outn cap_cmim w=61u l=61u

* OUTPUT FILTER
* Outside the loop. The loop, the CMFB and the Kelvin reads stay on the op-amp's own outputs.
xfilter amp_outp amp_outn outp outn vss out_filter

* TEST ACCESS
xdetect vddd vdd_ok vdd vss vddd_detect
xshift1 ctl_route1 route1 vdd_ok vddd vdd vss level_shift
xshift2 ctl_route2 route2 vdd_ok vddd vdd vss level_shift
xshift3 ctl_route3 route3 vdd_ok vddd vdd vss level_shift
xshift4 ctl_route4 route4 vdd_ok vddd vdd vss level_shift
xshift5 ctl_route5 route5 vdd_ok vddd vdd vss level_shift
xshift6 ctl_route6 route6 vdd_ok vddd vdd vss level_shift
xshift7 ctl_route7 route7 vdd_ok vddd vdd vss level_shift
xshift8 ctl_amp_off amp_req vdd_ok vddd vdd vss level_shift
xshift9 pd standby vdd_ok vddd vdd vss level_shift ; standby, low while vddd is invalid, so the stage runs
xmux route1 route2 route3 route4 route5 route6 route7 inp inn sump sumn fbmidp fbmidn amp_outp amp_outn
+ tfh tfl tsh tsl vss test_mux

* SUPPLY HOLD
* Holds the amplifier off while vdd is too low for its input pair at vcm. Below about 1.9 V at
* slow_cold the stage's common-mode loop otherwise cycles between 0 and 1 V.
xhold amp_req amp_off vdd vss standby supply_hold

* WIRE LOADS
* Estimates for the routing between blocks, until the stage is drawn.
xw_nbias nbias vss cparasitic c=50f
xw_pbias pbias vss cparasitic c=50f
xw_vtr vtr vss cparasitic c=50f
xw_vcm vcm vss cparasitic c=80f
xw_vc vc vss cparasitic c=80f
xw_cmfb cmfb vss cparasitic c=20f
xw_sump sump vss cparasitic c=20f
xw_sumn sumn vss cparasitic c=20f
xw_fbmidp fbmidp vss cparasitic c=20f
xw_fbmidn fbmidn vss cparasitic c=20f
xw_amp_outp amp_outp vss cparasitic c=40f
xw_amp_outn amp_outn vss cparasitic c=40f
xw_outp outp vss cparasitic c=20f
xw_outn outn vss cparasitic c=20f
xw_gd_inp gd_inp vss cparasitic c=20f
xw_gd_inn gd_inn vss cparasitic c=20f
xw_amp_off amp_off vss cparasitic c=30f
xw_route1 route1 vss cparasitic c=30f
xw_route2 route2 vss cparasitic c=30f
xw_route3 route3 vss cparasitic c=30f
xw_route4 route4 vss cparasitic c=30f
xw_route5 route5 vss cparasitic c=30f
xw_route6 route6 vss cparasitic c=30f
xw_route7 route7 vss cparasitic c=30f
xw_standby standby vss cparasitic c=80f
.ends agave_core


.subckt agave vdd vddd vss inp inn outp outn vc vcm ibias tfh tfl tsh tsl tck tcs_n tdi tdo rst_n pd

xcore vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_route1 ctl_route2 ctl_route3 ctl_route4 ctl_route5 ctl_route6 ctl_route7 ctl_amp_off pd agave_core

* CONTROLLER
* The RTL runs in Icarus through d_cosim. The bridges stand for the controller's own pads and
* drivers in the vddd domain, which are outside this IP. The input bridge has one threshold,
* because a band between two would hand Icarus an x on every edge, which it counts as a
* second clock edge.
.model ctl_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model ctl_out dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/agave_ctrl.vvp"]
abridge_in [rst_n tck tcs_n tdi] [d_rst_n d_tck d_tcs_n d_tdi] ctl_in
* d_cosim lists the module's ports in order, and a vector's bits from the MSB down.
actrl [d_rst_n d_tck d_tcs_n d_tdi]
+ [d_tdo d_route7 d_route6 d_route5 d_route4 d_route3 d_route2 d_route1 d_amp_off] ctl_rtl
abridge_out [d_tdo d_route7 d_route6 d_route5 d_route4 d_route3 d_route2 d_route1 d_amp_off]
+ [tdo ctl_route7 ctl_route6 ctl_route5 ctl_route4 ctl_route3 ctl_route2 ctl_route1 ctl_amp_off] ctl_out
.ends agave
