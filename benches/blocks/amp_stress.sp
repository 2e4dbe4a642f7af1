Device voltages against the model limits, at the ends of the swing and with amp_off high

.param vc_end = 0.3
* R_F at either end of vc at slow_cold, tt and fast_hot. Every corner pairs its process with a
* temperature (ss at -40 C, tt at 27 C, ff at 125 C), and R_F does not depend on vdd, so the
* resistors pick their value by temper.
.param rf_cold = {vc_end < 0.55 ? 0.93meg : 0.34meg}
.param rf_room = {vc_end < 0.55 ? 1.24meg : 0.45meg}
.param rf_hot = {vc_end < 0.55 ? 1.85meg : 0.67meg}

* SUPPLIES AND BIAS
vss vss 0 0
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
ribias vddb ibias 50meg
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
voff amp_off 0 {vdd*off}
.param off = 0

* SOURCES, 100 OHM EACH
* The differential drive is split about the common-mode source vin_cm.
vincm incm 0 0.6
vdiff diff 0 0
esigp srcp incm diff 0 -0.5
esign srcn incm diff 0 0.5
rsp srcp inp 100
rsn srcn inn 100

* STAGE
rinp inp sump r={(temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room))/4}
rinn inn sumn r={(temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room))/4}
rfp sump outp r={temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room)}
rfn sumn outn r={temper < -6 ? rf_cold : (temper > 76 ? rf_hot : rf_room)}
* C_F is the stage's MIM capacitor, so it follows the cap corner, and 0.4 pF of channel share.
xcfp sump outp cap_cmim w=61u l=61u
xcfn sumn outn cap_cmim w=61u l=61u
cfp sump outp 0.4p
cfn sumn outn 0.4p

* BLOCKS
xamp sump sumn outp outn cmfb amp_off nbias pbias vdda vss opamp
xcmfb outp outn vcm cmfb nbias pbias vdda vss cmfb
xbias ibias nbias pbias vddb vss vss vss bias

.control
set num_threads=1

* LIMITS 3.0 V ON VGS, VGD, VDS AND 1.6 V ON VSB, VDB
* Cases 1 and 2 put outp at 0.9 V and 0.3 V, case 3 has amp_off high. Each
* case lists the devices past a limit and keeps the worst of each.
let worst = vector(5)*0
foreach case 1 2 3
  if $case = 1
    alter vdiff dc = 0.15
  end
  if $case = 2
    alter vdiff dc = -0.15
  end
  if $case = 3
    alterparam off = 1
    reset
    alter vdiff dc = 0
  end
  op
  foreach device xamp.xfixp xamp.xfixn xamp.xtrimp xamp.xtrimn xamp.xdrvp xamp.xdrvn xamp.xswp xamp.xswn xamp.xparkp xamp.xparkn xamp.xinvn xamp.xncas xcmfb.xdiode xcmfb.xout xbias.xm1 xbias.xm2 xbias.xm3 xbias.xm4
    let vds = abs(@n.{$device}.nsg13_hv_nmos[vds])
    let vgs = abs(@n.{$device}.nsg13_hv_nmos[vgs])
    let vsb = abs(@n.{$device}.nsg13_hv_nmos[vsb])
    let each = vector(5)
    let each[0] = vgs
    let each[1] = abs(@n.{$device}.nsg13_hv_nmos[vgs] - @n.{$device}.nsg13_hv_nmos[vds])
    let each[2] = vds
    let each[3] = vsb
    let each[4] = abs(@n.{$device}.nsg13_hv_nmos[vds] + @n.{$device}.nsg13_hv_nmos[vsb])
    let over = (each[0] gt 3) + (each[1] gt 3) + (each[2] gt 3) + (each[3] gt 1.6) + (each[4] gt 1.6)
    if over gt 0
      let e0 = each[0]
      let e1 = each[1]
      let e2 = each[2]
      let e3 = each[3]
      let e4 = each[4]
      echo past_limit $case $device vgs $&e0 vgd $&e1 vds $&e2 vsb $&e3 vdb $&e4
    end
    let worst = (worst gt each)*worst + (worst le each)*each
  end
  foreach device xamp.xtail xamp.xinp xamp.xinn xamp.xsrcp xamp.xsrcn xamp.xcasp xamp.xcasn xamp.xpcas xamp.xinvp xcmfb.xtaila xcmfb.xtailb xcmfb.xsensep xcmfb.xrefa xcmfb.xsensen xcmfb.xrefb xbias.xm5
    let vds = abs(@n.{$device}.nsg13_hv_pmos[vds])
    let vgs = abs(@n.{$device}.nsg13_hv_pmos[vgs])
    let vsb = abs(@n.{$device}.nsg13_hv_pmos[vsb])
    let each = vector(5)
    let each[0] = vgs
    let each[1] = abs(@n.{$device}.nsg13_hv_pmos[vgs] - @n.{$device}.nsg13_hv_pmos[vds])
    let each[2] = vds
    let each[3] = vsb
    let each[4] = abs(@n.{$device}.nsg13_hv_pmos[vds] + @n.{$device}.nsg13_hv_pmos[vsb])
    let over = (each[0] gt 3) + (each[1] gt 3) + (each[2] gt 3) + (each[3] gt 1.6) + (each[4] gt 1.6)
    if over gt 0
      let e0 = each[0]
      let e1 = each[1]
      let e2 = each[2]
      let e3 = each[3]
      let e4 = each[4]
      echo past_limit $case $device vgs $&e0 vgd $&e1 vds $&e2 vsb $&e3 vdb $&e4
    end
    let worst = (worst gt each)*worst + (worst le each)*each
  end
end
let worst_vgs_v = worst[0]
let worst_vgd_v = worst[1]
let worst_vds_v = worst[2]
let worst_vsb_v = worst[3]
let worst_vdb_v = worst[4]
print worst_vgs_v worst_vgd_v worst_vds_v worst_vsb_v worst_vdb_v
.endc
.end
