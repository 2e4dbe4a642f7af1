Gate generator: loop gain of each inner loop, into the gate of an R_F half and of R_in

.param vc=0.3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench_supply 0 {vdd}
iibias bench_supply ibias 10u
ribias bench_supply ibias 20meg
xbias ibias nbias pbias vdd vss vss vss bias

* REFERENCES
* vtr stands where the replica puts it at each corner (V_TN of a unit at 0.6 V, from the unit
* testbench).
* Every corner pairs its process with a temperature (ss at -40 C, tt at 27 C, ff at 125 C), and
* V_TN does not depend on vdd, so the value is picked by temper; -40 C at 3.0 V and at 3.6 V alike.
bvtr vtr_src 0 v = 0.6 + (temper < -6 ? 0.990 : (temper > 76 ? 0.676 : 0.846))
rvtr vtr_src vtr 2.2k
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
vvc vc_src 0 {vc}
rvc vc_src vc 1k

* GENERATOR OF AN R_F HALF
* Five units between two terminals held at the common mode, as R_F2 between outp and fbmidp.
vdf df_src 0 0.6
rdf df_src df 100
vsf sf_src 0 0.6
rsf sf_src sf 100
xgf df sf vc vtr vcm gf nbias pbias vdd vss
+ f_w f_w_fb f_fvx f_fvx_fb f_xf f_xf_fb f_xc f_xc_fb f_xo f_xo_fb f_k vss vcfr_gen_core
xf0 df gf f1 vss sg13_hv_nmos w=2u l=10u ad=0.68p pd=4.68u as=0.68p ps=4.68u
xf1 f1 gf f2 vss sg13_hv_nmos w=2u l=10u ad=0.68p pd=4.68u as=0.68p ps=4.68u
xf2 f2 gf f3 vss sg13_hv_nmos w=2u l=10u ad=0.68p pd=4.68u as=0.68p ps=4.68u
xf3 f3 gf f4 vss sg13_hv_nmos w=2u l=10u ad=0.68p pd=4.68u as=0.68p ps=4.68u
xf4 f4 gf sf vss sg13_hv_nmos w=2u l=10u ad=0.68p pd=4.68u as=0.68p ps=4.68u
xw_gf gf vss cparasitic c=50f

* GENERATOR OF R_IN
* Four strings of ten units in parallel, written as one string of devices with m=4, behind the
* gate filter of the stage.
vdi di_src 0 0.6
rdi di_src di 100
vsi si_src 0 0.6
rsi si_src si 100
xgi di si vc vtr vcm gdi nbias pbias vdd vss
+ i_w i_w_fb i_fvx i_fvx_fb i_xf i_xf_fb i_xc i_xc_fb i_xo i_xo_fb i_k vss vcfr_gen_core
xrgi gdi gi vss rppd w=0.5u l=500u
xcgi gi vss cap_cmim w=58u l=58u
xw_gdi gdi vss cparasitic c=20f
xi0 di gi i1 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi1 i1 gi i2 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi2 i2 gi i3 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi3 i3 gi i4 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi4 i4 gi i5 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi5 i5 gi i6 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi6 i6 gi i7 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi7 i7 gi i8 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi8 i8 gi i9 vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xi9 i9 gi si vss sg13_hv_nmos w=2u l=10u m=4 ad=0.68p pd=4.68u as=0.68p ps=4.68u
xw_gi gi vss cparasitic c=100f

* SERVO HOLD
* The servo sets the followers' current through the vcm follower's own loop, so that loop is
* measured last, with the servo's output held by these capacitors and the servo open.
chold_f f_k 0 1e-18
chold_i i_k 0 1e-18

* LOOP PROBES
* Each loop is opened between a node (the driving side) and the gates that it feeds back to.
* The voltage probe runs from the driving side to the load side, and the current probe feeds
* the load side, as in the stage's loop testbench.
vw_f f_w_fb f_w dc 0 ac 0
iw_f 0 f_w_fb dc 0 ac 0
vfvx_f f_fvx_fb f_fvx dc 0 ac 0
ifvx_f 0 f_fvx_fb dc 0 ac 0
vxf_f f_xf_fb f_xf dc 0 ac 0
ixf_f 0 f_xf_fb dc 0 ac 0
vxc_f f_xc_fb f_xc dc 0 ac 0
ixc_f 0 f_xc_fb dc 0 ac 0
vxo_f f_xo_fb f_xo dc 0 ac 0
ixo_f 0 f_xo_fb dc 0 ac 0
vw_i i_w_fb i_w dc 0 ac 0
iw_i 0 i_w_fb dc 0 ac 0
vfvx_i i_fvx_fb i_fvx dc 0 ac 0
ifvx_i 0 i_fvx_fb dc 0 ac 0
vxf_i i_xf_fb i_xf dc 0 ac 0
ixf_i 0 i_xf_fb dc 0 ac 0
vxc_i i_xc_fb i_xc dc 0 ac 0
ixc_i 0 i_xc_fb dc 0 ac 0
vxo_i i_xo_fb i_xo dc 0 ac 0
ixo_i 0 i_xo_fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
* Found once by the transient method. The block converges by Newton from there, and the
* transient method is switched off, because it cannot charge the servo hold below.
op
optran 1 1 1 100n 10u 0

* Both generators are opened at the same point in each run. They share only the bias, so
* neither disturbs the other's loop.
foreach point w fvx xc xo
  alter @v{$point}_f[acmag] = 1
  alter @v{$point}_i[acmag] = 1
  ac dec 100 1 1g
  wrdata loop_{$point}_v v(f_{$point}) v(f_{$point}_fb) i(v{$point}_f) v(i_{$point}) v(i_{$point}_fb) i(v{$point}_i)
  alter @v{$point}_f[acmag] = 0
  alter @v{$point}_i[acmag] = 0
  alter @i{$point}_f[acmag] = 1
  alter @i{$point}_i[acmag] = 1
  ac dec 100 1 1g
  wrdata loop_{$point}_i v(f_{$point}) v(f_{$point}_fb) i(v{$point}_f) v(i_{$point}) v(i_{$point}_fb) i(v{$point}_i)
  alter @i{$point}_f[acmag] = 0
  alter @i{$point}_i[acmag] = 0
end

* VCM FOLLOWER, SERVO HELD
alter chold_f = 1
alter chold_i = 1
foreach point xf
  alter @v{$point}_f[acmag] = 1
  alter @v{$point}_i[acmag] = 1
  ac dec 100 1 1g
  wrdata loop_{$point}_v v(f_{$point}) v(f_{$point}_fb) i(v{$point}_f) v(i_{$point}) v(i_{$point}_fb) i(v{$point}_i)
  alter @v{$point}_f[acmag] = 0
  alter @v{$point}_i[acmag] = 0
  alter @i{$point}_f[acmag] = 1
  alter @i{$point}_i[acmag] = 1
  ac dec 100 1 1g
  wrdata loop_{$point}_i v(f_{$point}) v(f_{$point}_fb) i(v{$point}_f) v(i_{$point}) v(i_{$point}_fb) i(v{$point}_i)
  alter @i{$point}_f[acmag] = 0
  alter @i{$point}_i[acmag] = 0
end
.endc
.end
