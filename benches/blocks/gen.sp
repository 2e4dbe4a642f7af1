VCFR gate generator: offset, midpoint gain, quadratic term, linearity at R_F2's swing, headroom, bandwidth and supply current

* vtr stands where the replica puts it at each corner (V_TN of a unit at 0.6 V, from the unit
* testbench), so the generator works at its real levels. The ideal line uses the node itself.
.param vcmv=0.6 vcv=0.3

* SUPPLIES AND BIAS
* The bias block has a supply of its own, so that vdd carries the generator's current alone.
vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
iibias vddb ibias 10u
ribias vddb ibias 20meg
xbias ibias nbias pbias vddb vss vss vss bias

* INPUTS
* Every source is flat until the transient, which gives the ramps to d, s and vc.
vd d_src 0 dc {vcmv} ac 0 pwl(0 {vcmv} 1 {vcmv})
rd d_src d 100
vs s_src 0 dc {vcmv} ac 0 pwl(0 {vcmv} 1 {vcmv})
rs s_src s 100
vvcm vcm_src 0 {vcmv}
rvcm vcm_src vcm 1k
vvc vc_src vc_rise {vcv}
vvc_rise vc_rise 0 dc 0 pwl(0 0 1 0)
rvc vc_src vc 1k
* Every corner pairs its process with a temperature (ss at -40 C, tt at 27 C, ff at 125 C), and
* V_TN does not depend on vdd, so the value is picked by temper; -40 C at 3.0 V and at 3.6 V alike.
bvtr vtr_src 0 v = {vcmv} + (temper < -6 ? 0.990 : (temper > 76 ? 0.676 : 0.846))
rvtr vtr_src vtr 2.2k
* beta2 is the quadratic term that gives the stage its least HD3 at each corner, from thd runs with
* an ideal term; the threshold's own curvature from the unit testbench is about half of it.
bbeta2 beta2 0 v = temper < -6 ? 0.091 : (temper > 76 ? 0.087 : 0.085)

* GENERATOR AND GATE LOAD
* The core with its loop pairs joined, as the top level joins them
xgen d s vc vtr vcm g nbias pbias vdd vss
+ xgen_w xgen_w xgen_fvx xgen_fvx xgen_xf xgen_xf xgen_xc xgen_xc xgen_xo xgen_xo xgen_k vss vcfr_gen_core
cg g 0 4p

.control
set num_threads=1

* OPERATING POINT
op
let supply_ua = -i(vdd)*1e6
let offset_mv = (v(g) - v(vc) - v(vtr))*1e3
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"

* The block alone converges by Newton from here on. The transient method is switched off,
* because it would run the ramps below while it looks for the operating point.
optran 1 1 1 100n 10u 0

* BANDWIDTH AND INPUT CAPACITANCE
* Into an R_F half (0.5 pF) and into R_in (4 pF), from d and from s.
alter @vd[acmag] = 1
alter cg 0.5p
ac dec 40 1k 100meg
let mag = abs(v(g))
let lf = mag[0]
meas ac f_d_05p when mag=0.70711*lf fall=1
let bw_d_05p_mhz = f_d_05p/1e6
echo "bw_d_05p_mhz = $&bw_d_05p_mhz"
let peak_d_05p_db = 20*log10(vecmax(mag)/lf)
echo "peak_d_05p_db = $&peak_d_05p_db"
let ymag = abs(imag(i(vd)))
meas ac yd find ymag at=100k
let cin_d_pf = yd/(2*3.14159265*100k)*1e12
echo "cin_d_pf = $&cin_d_pf"
alter cg 4p
ac dec 40 1k 100meg
let mag = abs(v(g))
let lf = mag[0]
meas ac f_d_4p when mag=0.70711*lf fall=1
let bw_d_4p_mhz = f_d_4p/1e6
echo "bw_d_4p_mhz = $&bw_d_4p_mhz"
let peak_d_4p_db = 20*log10(vecmax(mag)/lf)
echo "peak_d_4p_db = $&peak_d_4p_db"
alter @vd[acmag] = 0
alter @vs[acmag] = 1
ac dec 40 1k 100meg
let mag = abs(v(g))
let lf = mag[0]
meas ac f_s_4p when mag=0.70711*lf fall=1
let bw_s_4p_mhz = f_s_4p/1e6
echo "bw_s_4p_mhz = $&bw_s_4p_mhz"
let ymag = abs(imag(i(vs)))
meas ac ys find ymag at=100k
let cin_s_pf = ys/(2*3.14159265*100k)*1e12
echo "cin_s_pf = $&cin_s_pf"
alter cg 0.5p
ac dec 40 1k 100meg
let mag = abs(v(g))
let lf = mag[0]
meas ac f_s_05p when mag=0.70711*lf fall=1
let bw_s_05p_mhz = f_s_05p/1e6
echo "bw_s_05p_mhz = $&bw_s_05p_mhz"
alter @vs[acmag] = 0
alter cg 4p

* RAMPS, STEP AND HEADROOM
* d and s ramp in turn: d alone, s alone, then both as R_F2's terminals move with 1 Vpp
* differential out (d = outp from 0.35 to 0.85 V, s = fbmidp from 0.475 to 0.725 V, so the
* midpoint spans vcm +- 0.1875 V). A 20 mV step on d follows. Last, R_F2's midpoint sits at its
* top with vc at 0.8 V, and then d and s rise together by 4 mV/us until g leaves its line.
alter @vd[pwl] = [ 0 0.35 10u 0.35 110u 0.85 115u 0.6 235u 0.6 240u 0.35 250u 0.35 350u 0.85 355u 0.6 370u 0.6 370.01u 0.62 400u 0.62 405u 0.85 420u 0.85 720u 2.05 ]
alter @vs[pwl] = [ 0 0.6 115u 0.6 120u 0.35 130u 0.35 230u 0.85 235u 0.475 250u 0.475 350u 0.725 355u 0.6 400u 0.6 405u 0.725 420u 0.725 720u 1.925 ]
alter @vvc_rise[pwl] = [ 0 0 400u 0 405u 0.5 ]
tran 0.25u 720u
linearize v(d) v(s) v(g) v(vc) v(vtr) v(vcm) v(vdd) v(beta2)
let xall = (v(d) + v(s))/2 - v(vcm)
let target = v(beta2)
let beta2_target = target[0]
let ideal = v(vc) + v(vtr) + 1.25*xall - beta2_target*xall*xall
let err = v(g) - ideal

* Orthogonal fit on each ramp, leaving out 4 us at both ends: the gain from the linear and
* cubic terms, and the second and third order errors at the ends of the span.
let x = xall[56,424]
let e = err[56,424]
let m2 = mean(x*x)
let m4 = mean(x*x*x*x)
let p2 = x*x - m2
let p3 = x*x*x - (m4/m2)*x
let c1 = mean(e*x)/m2
let c3 = mean(e*p3)/mean(p3*p3)
let c2 = mean(e*p2)/mean(p2*p2)
let span = vecmax(abs(x))
let gain_d = 0.625 + (c1 + c3*m4/m2)/2
let err2_d_mv = abs(c2)*span*span*1e3
let err3_d_mv = abs(c3)*span*span*span*1e3
echo "gain_d = $&gain_d"
echo "err2_d_mv = $&err2_d_mv"
echo "err3_d_mv = $&err3_d_mv"

let x = xall[536,904]
let e = err[536,904]
let m2 = mean(x*x)
let m4 = mean(x*x*x*x)
let p2 = x*x - m2
let p3 = x*x*x - (m4/m2)*x
let c1 = mean(e*x)/m2
let c3 = mean(e*p3)/mean(p3*p3)
let c2 = mean(e*p2)/mean(p2*p2)
let span = vecmax(abs(x))
let gain_s = 0.625 + (c1 + c3*m4/m2)/2
let err2_s_mv = abs(c2)*span*span*1e3
let err3_s_mv = abs(c3)*span*span*span*1e3
echo "gain_s = $&gain_s"
echo "err2_s_mv = $&err2_s_mv"
echo "err3_s_mv = $&err3_s_mv"

let x = xall[1016,1384]
let e = err[1016,1384]
let m2 = mean(x*x)
let m4 = mean(x*x*x*x)
let p2 = x*x - m2
let p3 = x*x*x - (m4/m2)*x
let c1 = mean(e*x)/m2
let c3 = mean(e*p3)/mean(p3*p3)
let c2 = mean(e*p2)/mean(p2*p2)
let span = vecmax(abs(x))
let gain_m = 1.25 + c1 + c3*m4/m2
let err2_mv = abs(c2)*span*span*1e3
let err3_mv = abs(c3)*span*span*span*1e3
let beta2 = beta2_target - c2
let beta2_ratio = beta2/beta2_target
echo "gain_m = $&gain_m"
echo "err2_mv = $&err2_mv"
echo "err3_mv = $&err3_mv"
echo "beta2 = $&beta2"
echo "beta2_target = $&beta2_target"
echo "beta2_ratio = $&beta2_ratio"

let gs = v(g)
let before = gs[1478]
let after = gs[1598]
let peak = vecmax(gs[1481,1598])
let step_overshoot_pct = (peak - after)/(after - before)*100
echo "step_overshoot_pct = $&step_overshoot_pct"

let drop = err[1840] - err
meas tran t_limit when drop=1m cross=1 from=460u
meas tran headroom_v find v(g) at=t_limit
let vsupply = v(vdd)
let headroom_margin_v = vsupply[0] - headroom_v
echo "headroom_margin_v = $&headroom_margin_v"
.endc
.end
