VCFR unit: triode conductance, threshold, body effect and mobility degradation

.param vsrc=0.6
vd d 0 {vsrc + 1m}
vs s 0 {vsrc}
vg g 0 {vsrc + 0.7}
xunit d g s vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vss vss 0 0

* The unit has no supply, but signoff sets vdd at every corner and refuses a deck that leaves it
* unused, so vdd gets a node of its own.
vdd vdd 0 {vdd}

.control
set num_threads=1

* GATE SWEEPS AT THREE SOURCE LEVELS
alter vs dc = 0.5
alter vd dc = 0.501
dc vg 0.8 3.0 2m
alter vs dc = 0.6
alter vd dc = 0.601
dc vg 0.8 3.0 2m
alter vs dc = 0.7
alter vd dc = 0.701
dc vg 0.8 3.0 2m

* MAX-GM EXTRAPOLATION
* The peak of gm is flat, so its place is the mean of the two crossings just below it.
setplot dc1
let gds = -i(vd)/1m
let gm = deriv(gds)
let peak = 0.999*vecmax(gm)
meas dc vrise when gm=peak rise=1
meas dc vfall when gm=peak fall=1
let vpk = (vrise + vfall)/2
meas dc gpk find gds at=vpk
let vt_0v5 = vpk - gpk/vecmax(gm) - 0.5

setplot dc3
let gds = -i(vd)/1m
let gm = deriv(gds)
let peak = 0.999*vecmax(gm)
meas dc vrise when gm=peak rise=1
meas dc vfall when gm=peak fall=1
let vpk = (vrise + vfall)/2
meas dc gpk find gds at=vpk
let vt_0v7 = vpk - gpk/vecmax(gm) - 0.7

setplot dc2
let gds = -i(vd)/1m
let gm = deriv(gds)
let peak = 0.999*vecmax(gm)
meas dc vrise when gm=peak rise=1
meas dc vfall when gm=peak fall=1
let vpk = (vrise + vfall)/2
meas dc gpk find gds at=vpk
let vt_0v6 = vpk - gpk/vecmax(gm) - 0.6
let k_unit_uav2 = vecmax(gm)*1e6

* FIGURES AT THE COMMON MODE
let vg_low = 0.6 + vt_0v6 + 0.3
let vg_high = 0.6 + vt_0v6 + 0.8
meas dc g_low find gds at=vg_low
meas dc g_high find gds at=vg_high
let degradation = (g_high/g_low)/(0.8/0.3)

* CURVATURE AT CONSTANT CONDUCTANCE
* The gate that holds the conductance of vc = 0.3 V at each source level, against the threshold's
* own bend, tells whether mobility adds to the quadratic term.
set level = $&g_low
setplot dc1
meas dc gate_0v5 when gds=$level
setplot dc3
meas dc gate_0v7 when gds=$level
setplot dc2
let beta2_conductance = (2*vg_low - dc1.gate_0v5 - dc3.gate_0v7)/0.02

let beta = (dc3.vt_0v7 - dc1.vt_0v5)/0.2
let beta2_threshold = (2*vt_0v6 - dc1.vt_0v5 - dc3.vt_0v7)/0.02
let vt_0v5 = dc1.vt_0v5
let vt_0v7 = dc3.vt_0v7
print vt_0v5 vt_0v6 vt_0v7 beta beta2_threshold beta2_conductance k_unit_uav2 degradation
.endc
.end
