Op-amp alone in the stage's closed loop: its loaded open-loop gain and unity-gain frequency

* The CMFB and the bias come from their schematics.
.include ../../cells/cmfb.spice
.include ../../cells/bias.spice

* R_F at vc = 0.3 V at slow_cold, tt and fast_hot, picked by temper as in the amp testbench
.param rf = {temper < -6 ? 0.93meg : (temper > 76 ? 1.85meg : 1.24meg)}

* SUPPLIES AND BIAS
vss vss 0 0
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
ribias vddb ibias 50meg
vcm vcm 0 0.6
voff amp_off 0 0

* SOURCES, 100 OHM EACH
vsigp srcp 0 dc 0.6 ac 0.5
vsign srcn 0 dc 0.6 ac 0.5 180
rsp srcp inp 100
rsn srcn inn 100

* STAGE WITH IDEAL R AND C STAND-INS
rinp inp sump {rf/4}
rinn inn sumn {rf/4}
rfp sump outp {rf}
rfn sumn outn {rf}
xcfp sump outp cap_cmim w=61u l=61u
xcfn sumn outn cap_cmim w=61u l=61u
cfp sump outp 0.4p
cfn sumn outn 0.4p
csump sump 0 1.7p
csumn sumn 0 1.7p
cloadp outp 0 2.7p
cloadn outn 0 2.7p

* BLOCKS
xamp sump sumn outp outn cmfb amp_off nbias pbias vdda vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdda vss cmfb
xbias ibias nbias pbias vddb vss vss vss bias

.control
set num_threads=1

* LOADED OPEN-LOOP GAIN
* The ratio of the differential output to the differential input of the op-amp inside the loop.
ac dec 50 1 1g
let aol = (v(outp) - v(outn))/(v(sump) - v(sumn))
let aol_db = db(aol)
meas ac dc_gain_db find aol_db at=10
meas ac unity when aol_db=0 fall=1
let gbw_mhz = unity/1e6
print gbw_mhz
.endc
.end
