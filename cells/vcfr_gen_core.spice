.subckt vcfr_gen_core d s vc vtr vcm g nbias pbias vdd vss
+ w w_fb fvx fvx_fb xf xf_fb xc xc_fb xo xo_fb k standby

* LOCAL BIAS
xbn pref nbias bn vss sg13_hv_nmos w=8u l=8u ; 5 uA, half the reference; sets the eps step
xbn2 bn nbias vss vss sg13_hv_nmos w=8u l=8u ; lower half
xpref pref pref vdd vdd sg13_hv_pmos w=40u l=10u ; local PMOS reference, 5 uA

* AVERAGER AND GAIN
* One loop makes y = vcm + 1.25 (M - vcm). Its two matched pairs compare d and s with the
* divider tap w, so w sits at (d + s)/2 and each pair sees only half of d - s.
xta1 ca1 pref vdd vdd sg13_hv_pmos w=32u l=10u ; 4 uA tail
xta2 ca2 pref vdd vdd sg13_hv_pmos w=32u l=10u ; 4 uA tail
xa1 n1a d ca1 ca1 sg13_hv_pmos w=30u l=10u ng=3 ; d input, bulk at common source
xa2 na w_fb ca1 ca1 sg13_hv_pmos w=30u l=10u ng=3 ; feedback side
xa3 n1a s ca2 ca2 sg13_hv_pmos w=30u l=10u ng=3 ; s input, bulk at common source
xa4 na w_fb ca2 ca2 sg13_hv_pmos w=30u l=10u ng=3 ; feedback side
xa5 na na sa5 vss sg13_hv_nmos w=28u l=7u ng=2 ; mirror load, degenerated
xa6 n1a na sa6 vss sg13_hv_nmos w=28u l=7u ng=2 ; mirror output
xra5 sa5 vss vss rppd w=2u l=231u ; 30 kOhm, no more: d at 0.35 V must keep xa1 saturated
xra6 sa6 vss vss rppd w=2u l=231u ; 30 kOhm
xa7 y n1a vss vss sg13_hv_nmos w=40u l=7u ng=4 ; second stage, 16 uA, n1a level with na
xa8 y pref vdd vdd sg13_hv_pmos w=128u l=10u ; second stage load
xa9 y za vss rppd w=1u l=200u ; 52 kOhm, puts the Miller zero near the crossover
xca za n1a cap_cmim w=43u l=43u ; 2.8 pF

* DIVIDER
* Ratio 0.8 from five equal units, y to vcm. Its current is zero at M = vcm and of opposite sign
* in the two halves of the stage, so vcm carries no net signal.
xr1 y w vss rppd w=1u l=385u ; 100 kOhm units
xcf y w cap_cmim w=26u l=26u ; 1 pF, offsets the tap's gate load
xr2 w w1 vss rppd w=1u l=385u
xr3 w1 w2 vss rppd w=1u l=385u
xr4 w2 w3 vss rppd w=1u l=385u
xr5 w3 vcm vss rppd w=1u l=385u

* QUADRATIC TERM
* Current into w lowers y by 100 kOhm times that current. The pair on w and vcm and the double
* device on the tap w2 = (w + vcm)/2 share one source, and in square law the pair carries
* exactly K x^2 / 2 more than the double device, with x = w - vcm and K that of one device. The
* pair's drains feed w and the double device is mirrored out of w, so only the difference flows.
* The stage's HD3 is least near beta2 = 0.087/V at every corner, twice the threshold's own bend,
* because the channel's cubic in V_DS has the same shape. K follows hole mobility, so beta2 is
* sized to err equally at slow_cold (0.124/V) and fast_hot (0.058/V).
xqt cq pref vdd vdd sg13_hv_pmos w=4u l=10u ; 0.5 uA tail, sets only the overdrive (0.26 V)
xq1 w w_fb cq cq sg13_hv_pmos w=1.3u l=10u ; on w_fb, so the averager loop test opens it too
xq2 w vcm cq cq sg13_hv_pmos w=1.3u l=10u ; K about 1.8 uA/V2 for 0.09/V at tt
xq3 dq w2 cq cq sg13_hv_pmos w=1.3u l=10u ; double device, two units
xq4 dq w2 cq cq sg13_hv_pmos w=1.3u l=10u
xq5 dq dq q5 vss sg13_hv_nmos w=2u l=10u ; mirror input, a 40 um string
xq5b q5 dq q5b vss sg13_hv_nmos w=2u l=10u ; so that its mismatch stays near 1%
xq5c q5b dq q5c vss sg13_hv_nmos w=2u l=10u
xq5d q5c dq vss vss sg13_hv_nmos w=2u l=10u
xq6 w dq q6 vss sg13_hv_nmos w=2u l=10u ; mirror output into w
xq6b q6 dq q6b vss sg13_hv_nmos w=2u l=10u
xq6c q6b dq q6c vss sg13_hv_nmos w=2u l=10u
xq6d q6c dq vss vss sg13_hv_nmos w=2u l=10u

* THRESHOLD SERVO
* Sets the current k of both followers so that vcm + Vsg + step = vtr. The vc follower then
* shifts vc by V_TN less the step. The pair always balances, so it runs in weak inversion.
xtv cv pref vdd vdd sg13_hv_pmos w=16u l=10u ; 2 uA tail
xv1 nv fvx_fb cv cv sg13_hv_pmos w=120u l=10u ng=12 ; sensed level, bulk at common source
xv2 n1v vtr cv cv sg13_hv_pmos w=120u l=10u ng=12 ; vtr input
xv3 nv nv sv3 vss sg13_hv_nmos w=10u l=10u ; mirror load, degenerated
xv4 n1v nv sv4 vss sg13_hv_nmos w=10u l=10u ; mirror output
xrv3 sv3 vss vss rppd w=1u l=770u ; 200 kOhm
xrv4 sv4 vss vss rppd w=1u l=770u ; 200 kOhm
xv5 k n1v vss vss sg13_hv_nmos w=6u l=10u ; second stage, 8 uA
xv6 k pref vdd vdd sg13_hv_pmos w=64u l=10u ; second stage load
xcv zv n1v cap_cmim w=80u l=80u ; 9.6 pF, crossover near 50 kHz below the followers
xv7 k zv vss rppd w=1u l=100u ; zero nulling, 26 kOhm

* FOLLOWER ON VCM
* Matched to the vc follower, at the current k that the servo sets.
xf1 mf1 vcm fv fv sg13_hv_pmos w=100u l=10u ng=10 ; upper half, one well at the source
xf1b xf vcm mf1 fv sg13_hv_pmos w=100u l=10u ng=10 ; lower half
xf2 xf k mf2 vss sg13_hv_nmos w=16u l=10u ng=2 ; sink, four in series and degenerated
xf2b mf2 k mf2b vss sg13_hv_nmos w=16u l=10u ng=2 ; so that both sinks match to 0.1%
xf2c mf2b k mf2c vss sg13_hv_nmos w=16u l=10u ng=2
xf2d mf2c k sf2 vss sg13_hv_nmos w=16u l=10u ng=2
xrf2 sf2 vss vss rppd w=1u l=577u ; 150 kOhm
xf3 fv xf_fb vss vss sg13_hv_nmos w=8u l=4u ; shunt
xf4 fv pref vdd vdd sg13_hv_pmos w=64u l=10u ; 8 uA
xfc xf fv cap_cmim w=70u l=70u ; 7.4 pF, stabilises the shunt loop

* EPS CENTRING STEP
* 1 uA through 30 kOhm lifts the sensed node, so g sits about 30 mV under the ideal line. A
* string driven exactly on the line reads eps of +15 to +27 mV over the corners (mobility), and
* the step puts generator and replica together near the middle of the -20 to 0 mV window.
xfo fvx pref fo vdd sg13_hv_pmos w=16u l=10u ; 1 uA, upper half
xfo2 fo pref vdd vdd sg13_hv_pmos w=16u l=10u ; lower half
xfr fvx fv vss rppd w=1u l=116u ; 30 kOhm

* FOLLOWER ON VC
xc1 mc1 vc sc sc sg13_hv_pmos w=100u l=10u ng=10 ; upper half, matched to xf1
xc1b xc vc mc1 sc sg13_hv_pmos w=100u l=10u ng=10 ; lower half
xc2 xc k mc2 vss sg13_hv_nmos w=16u l=10u ng=2 ; sink, matched to xf2
xc2b mc2 k mc2b vss sg13_hv_nmos w=16u l=10u ng=2
xc2c mc2b k mc2c vss sg13_hv_nmos w=16u l=10u ng=2
xc2d mc2c k sc2 vss sg13_hv_nmos w=16u l=10u ng=2
xrc2 sc2 vss vss rppd w=1u l=577u ; 150 kOhm
xc3 sc xc_fb vss vss sg13_hv_nmos w=8u l=4u ; shunt
xc4 sc pref vdd vdd sg13_hv_pmos w=80u l=10u ; 10 uA, covers the probe
xcc xc sc cap_cmim w=70u l=70u ; 7.4 pF, stabilises the shunt loop

* PROBE
* Its source-gate voltage is vc + V_TN - step, and the output follower copies it.
xp1 p1 vss sc sc sg13_hv_pmos w=12u l=10u ; probe string of four, one well
xp2 p2 vss p1 sc sg13_hv_pmos w=12u l=10u
xp3 p3 vss p2 sc sg13_hv_pmos w=12u l=10u
xp4 np vss p3 sc sg13_hv_pmos w=12u l=10u
xp5 np np sp5 vss sg13_hv_nmos w=800u l=10u ng=80 ; wide, stays below the PMOS threshold
xrp5 sp5 vss vss rppd w=8u l=385u ; 12.5 kOhm, sharpens the weak-inversion mirror

* OUTPUT FOLLOWER
xo1 o1 y g g sg13_hv_pmos w=12u l=10u ; string matched to the probe, one well
xo2 o2 y o1 g sg13_hv_pmos w=12u l=10u
xo3 o3 y o2 g sg13_hv_pmos w=12u l=10u
xo4 xo y o3 g sg13_hv_pmos w=12u l=10u
xo5 xo np so5 vss sg13_hv_nmos w=800u l=10u ng=80 ; the probe current
xro5 so5 vss vss rppd w=8u l=385u ; 12.5 kOhm
xo6 g xo_fb vss vss sg13_hv_nmos w=40u l=1u ; shunt, strong enough for R_in's gate at vc = 0.8 V
xo7 g pref vdd vdd sg13_hv_pmos w=160u l=10u ; 20 uA
xoc xo g cap_cmim w=22u l=22u ; 0.73 pF, bandwidth of g against margin of the shunt loop

* STANDBY
* Every node that holds a loop's state is switched to a rail where it draws no current, so a
* wake-up starts from the same state however long the generator slept. y and w need no switch:
* with both averager stages off, the divider holds them at vcm.
xsrunp run standby vdd vdd sg13_hv_pmos w=1u l=0.5u ; inverter, run high while running
xsrunn run standby vss vss sg13_hv_nmos w=0.5u l=0.5u
xspref pref run vdd vdd sg13_hv_pmos w=1u l=1u ; pref at vdd, every PMOS source off
xsn1a n1a standby vss vss sg13_hv_nmos w=0.5u l=1u ; n1a at vss, xa7 off, xca from vcm to vss
xsn1v n1v standby vss vss sg13_hv_nmos w=0.5u l=1u ; n1v at vss, xv5 off
xsk k standby vss vss sg13_hv_nmos w=0.5u l=1u ; k at vss, both follower sinks off, xcv at vss
xsxf xf standby vss vss sg13_hv_nmos w=0.5u l=1u ; xf and fv at vss, xfc empty
xsfv fv standby vss vss sg13_hv_nmos w=0.5u l=1u
xsxc xc standby vss vss sg13_hv_nmos w=0.5u l=1u ; xc and sc at vss, xcc empty, probe off
xssc sc standby vss vss sg13_hv_nmos w=0.5u l=1u
xsxo xo standby vss vss sg13_hv_nmos w=0.5u l=1u ; xo and g at vss, xoc empty, the VCFR off
xsg g standby vss vss sg13_hv_nmos w=0.5u l=1u

.ends vcfr_gen_core
