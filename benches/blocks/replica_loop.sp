Threshold replica: loop gain of its vtr loop and its source loop, with the six generators on vtr

.param vc=0.3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench_supply 0 {vdd}
iibias bench_supply ibias 10u
ribias bench_supply ibias 20meg
xbias ibias nbias pbias vdd vss vss vss bias

* REFERENCES
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
vvc vc_src 0 {vc}
rvc vc_src vc 1k

* REPLICA AND ITS FOUR UNITS
xrep d1 d2 d3 d4 g1 g2 g3 g4 rs vcm vtr nbias pbias vdd vss z z_fb n1s n1s_fb vss vt_replica_core
xu1 d1 g1 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu2 d2 g2 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu3 d3 g3 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xu4 d4 g4 rs vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GENERATORS ON VTR
* As in the stage: six generators, each reading its own VCFR terminals at the common mode.
xw_vtr vtr vss cparasitic c=50f
vterm term 0 0.6
* The core with its loop pairs joined, as the top level joins them
xgen1 term term vc vtr vcm gate1 nbias pbias vdd vss
+ xgen1_w xgen1_w xgen1_fvx xgen1_fvx xgen1_xf xgen1_xf xgen1_xc xgen1_xc xgen1_xo xgen1_xo xgen1_k vss vcfr_gen_core
xgen2 term term vc vtr vcm gate2 nbias pbias vdd vss
+ xgen2_w xgen2_w xgen2_fvx xgen2_fvx xgen2_xf xgen2_xf xgen2_xc xgen2_xc xgen2_xo xgen2_xo xgen2_k vss vcfr_gen_core
xgen3 term term vc vtr vcm gate3 nbias pbias vdd vss
+ xgen3_w xgen3_w xgen3_fvx xgen3_fvx xgen3_xf xgen3_xf xgen3_xc xgen3_xc xgen3_xo xgen3_xo xgen3_k vss vcfr_gen_core
xgen4 term term vc vtr vcm gate4 nbias pbias vdd vss
+ xgen4_w xgen4_w xgen4_fvx xgen4_fvx xgen4_xf xgen4_xf xgen4_xc xgen4_xc xgen4_xo xgen4_xo xgen4_k vss vcfr_gen_core
xgen5 term term vc vtr vcm gate5 nbias pbias vdd vss
+ xgen5_w xgen5_w xgen5_fvx xgen5_fvx xgen5_xf xgen5_xf xgen5_xc xgen5_xc xgen5_xo xgen5_xo xgen5_k vss vcfr_gen_core
xgen6 term term vc vtr vcm gate6 nbias pbias vdd vss
+ xgen6_w xgen6_w xgen6_fvx xgen6_fvx xgen6_xf xgen6_xf xgen6_xc xgen6_xc xgen6_xo xgen6_xo xgen6_k vss vcfr_gen_core
cg1 gate1 0 0.5p
cg2 gate2 0 0.5p
cg3 gate3 0 0.5p
cg4 gate4 0 0.5p
cg5 gate5 0 0.5p
cg6 gate6 0 0.5p

* LOOP PROBES
* As in the stage's loop testbench: the voltage probe runs from the driving side to the load
* side, and the current probe feeds the load side. Each loop is opened with the other one
* closed, as it runs.
vz z_fb z dc 0 ac 0
iz 0 z_fb dc 0 ac 0
vn1s n1s_fb n1s dc 0 ac 0
in1s 0 n1s_fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

op

foreach point z n1s
  alter @v{$point}[acmag] = 1
  ac dec 100 1 1g
  wrdata loop_{$point}_v v({$point}) v({$point}_fb) i(v{$point})
  alter @v{$point}[acmag] = 0
  alter @i{$point}[acmag] = 1
  ac dec 100 1 1g
  wrdata loop_{$point}_i v({$point}) v({$point}_fb) i(v{$point})
  alter @i{$point}[acmag] = 0
end
.endc
.end
