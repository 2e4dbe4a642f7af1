CMFB alone in the stage's closed loop: output common mode against vcm

* The op-amp and the bias come from their schematics.
.include ../../cells/opamp.spice
.include ../../cells/bias.spice

* R_F at vc = 0.3 V at slow_cold, tt and fast_hot, picked by temper as in the amp testbench
.param rf = {temper < -6 ? 0.93meg : (temper > 76 ? 1.85meg : 1.24meg)}
.param swing = 0

* SUPPLIES AND BIAS
vss vss 0 0
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
ribias vddb ibias 50meg
vcm vcm 0 0.6
voff amp_off 0 0

* SOURCES, 100 OHM EACH
* A differential input of swing/8 puts swing/2 across the outputs, one end of a swing peak to peak.
vsigp srcp 0 {0.6 + swing/16}
vsign srcn 0 {0.6 - swing/16}
rsp srcp inp 100
rsn srcn inn 100

* STAGE WITH IDEAL R AND C STAND-INS
rinp inp sump {rf/4}
rinn inn sumn {rf/4}
rfp sump outp {rf}
rfn sumn outn {rf}
cloadp outp 0 2.7p
cloadn outn 0 2.7p

* BLOCKS
xamp sump sumn outp outn cmfb amp_off nbias pbias vdda vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdda vss cmfb
xbias ibias nbias pbias vddb vss vss vss bias

.control
set num_threads=1

* COMMON-MODE ERROR
* At rest and at both ends of a 1 Vpp differential swing.
foreach swing 0 1 -1
  alterparam swing = $swing
  reset
  op
  let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
  let out_diff_v = v(outp) - v(outn)
  print out_diff_v cm_error_mv
end
.endc
.end
