Bias alone: mirror ratio of an nbias-fed and a pbias-fed output of the stage's unit sizes

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vddd vddd 0 1.2
vstandby standby 0 0

* REFERENCE CURRENT
* 10 uA sunk into ibias from vdd, as the stage's pin takes it.
iref vdd ibias 10u

xbias ibias nbias pbias vdd vss standby vddd bias

* MIRROR OUTPUTS
* The stage's unit mirror devices: an NMOS of the op-amp's fixed sources and a PMOS of the
* CMFB's tails, each with its drain held 1 V from its rail.
xn nout nbias vss vss sg13_hv_nmos w=4u l=4u
vn nsrc 0 1.0
rn nsrc nout 1
xp pout pbias vdd vdd sg13_hv_pmos w=8u l=4u
vp psrc 0 {vdd - 1.0}
rp psrc pout 1

.control
set num_threads=1
op
let in_ua = -i(vn)*1e6
let ip_ua = i(vp)*1e6
let ratio_error_pct = (in_ua/10 - 1)*100
echo "nmos_ua = $&in_ua"
echo "ratio_error_pct = $&ratio_error_pct"
let ratio_error_pct = (ip_ua/10 - 1)*100
echo "pmos_ua = $&ip_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "nbias_v = $&v(nbias)"
echo "pbias_v = $&v(pbias)"
.endc
.end
