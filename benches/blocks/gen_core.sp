VCFR gate generator core alone: offset of g and supply current at the operating point

* The bias block is not drawn with the core, so its schematic comes in here. vtr stands where the
* replica puts it at each corner, as in the gen testbench.
.include ../../cells/bias.spice
.param vcmv=0.6 vcv=0.3

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
iibias vddb ibias 10u
ribias vddb ibias 20meg
xbias ibias nbias pbias vddb vss vss vss bias

* INPUTS
vd d_src 0 {vcmv}
rd d_src d 100
vs s_src 0 {vcmv}
rs s_src s 100
vvcm vcm_src 0 {vcmv}
rvcm vcm_src vcm 1k
vvc vc_src 0 {vcv}
rvc vc_src vc 1k
bvtr vtr_src 0 v = {vcmv} + (temper < -6 ? 0.990 : (temper > 76 ? 0.676 : 0.846))
rvtr vtr_src vtr 2.2k

* GENERATOR AND GATE LOAD
* The core with its loop pairs joined, as the top level joins them
xgen d s vc vtr vcm g nbias pbias vdd vss
+ xgen_w xgen_w xgen_fvx xgen_fvx xgen_xf xgen_xf xgen_xc xgen_xc xgen_xo xgen_xo xgen_k vss vcfr_gen_core
cg g 0 4p

.control
set num_threads=1
op
let supply_ua = -i(vdd)*1e6
let offset_mv = (v(g) - v(vc) - v(vtr))*1e3
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
.endc
.end
