.subckt vt_replica_core rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vcm vtr nbias pbias vdd vss
+ z z_fb n1s n1s_fb

* GATE LADDER
* The units are read in triode, two at z + V0 and two at z + 2 V0. The loop sets z where the
* upper pair carries twice the current of the lower one, which is where the chord through the two
* overdrives meets zero. V0 = 0.45 V puts that chord close to the max-gm value, and vtr is taken
* from the ladder where it sits 7 mV above the chord, which the chord still falls short by over
* the corners.
xil rep_g3 pbias vdd vdd sg13_hv_pmos w=3.2u l=4u ; 4 uA, keeps the ladder pole above 1 MHz
xr1 rep_g3 rep_g1 vss rppd w=1u l=432u ; 112 kOhm, V0 = 0.45 V; wide for a 0.1% ratio
xr2 rep_g1 vtr vss rppd w=1u l=424.6u ; 110.4 kOhm
xr3 vtr z_fb vss rppd w=4u l=34.6u ; 2.25 kOhm
xj1 rep_g1 rep_g2 vss rppd w=2u l=0.5u ; gate strap, 65 Ohm
xj2 rep_g3 rep_g4 vss rppd w=2u l=0.5u ; gate strap, 65 Ohm

* DRAIN CASCODES
* One cascode a unit at V0 and two a unit at 2 V0, so every cascode carries the same current.
* Their Vgs mismatch sets the units' Vds, so they are large.
xca1 pa vcas rep_d1 vss sg13_hv_nmos w=160u l=10u ng=16 ; lower pair, unit 1
xca2 pa vcas rep_d2 vss sg13_hv_nmos w=160u l=10u ng=16 ; lower pair, unit 2
xcb1 err vcas rep_d3 vss sg13_hv_nmos w=160u l=10u ng=16 ; upper pair, unit 3
xcb2 err vcas rep_d3 vss sg13_hv_nmos w=160u l=10u ng=16 ; upper pair, unit 3
xcb3 err vcas rep_d4 vss sg13_hv_nmos w=160u l=10u ng=16 ; upper pair, unit 4
xcb4 err vcas rep_d4 vss sg13_hv_nmos w=160u l=10u ng=16 ; upper pair, unit 4

* MIRROR 1:2
* Each device is two in series, so the mirror runs at low gm/I: 1% of ratio error is 9 mV of vtr.
xpa pa pa mpa vdd sg13_hv_pmos w=20u l=10u ng=2 ; diode, lower pair
xpa2 mpa pa vdd vdd sg13_hv_pmos w=20u l=10u ng=2
xpb1 err pa mpb1 vdd sg13_hv_pmos w=20u l=10u ng=2 ; two copies against the upper pair
xpb1b mpb1 pa vdd vdd sg13_hv_pmos w=20u l=10u ng=2
xpb2 err pa mpb2 vdd sg13_hv_pmos w=20u l=10u ng=2 ; second copy
xpb2b mpb2 pa vdd vdd sg13_hv_pmos w=20u l=10u ng=2

* CASCODE BIAS
* The diode sits on rep_s at a higher current density, so the drains end up about 0.12 V above it.
xid vcas pbias vdd vdd sg13_hv_pmos w=0.8u l=4u ; 1 uA
xcd vcas vcas rep_s vss sg13_hv_nmos w=10u l=10u ; cascode bias diode

* START-UP BLEEDS
* Matched to the mirror ratio. The one on err turns the driver on while the units carry nothing.
xib nr pbias vdd vdd sg13_hv_pmos w=0.8u l=4u ; 1 uA
xnr nr nr vss vss sg13_hv_nmos w=10u l=10u ; local NMOS reference
xba pa nr vss vss sg13_hv_nmos w=0.5u l=10u ; 50 nA
xbb1 err nr vss vss sg13_hv_nmos w=0.5u l=10u ; 50 nA
xbb2 err nr vss vss sg13_hv_nmos w=0.5u l=10u ; 50 nA

* VTR DRIVER
* Two in series like the mirror devices, so err sits near pa.
xdr z err mdr vdd sg13_hv_pmos w=64u l=10u ng=8 ; sources what the sink leaves over the ladder
xdr2 mdr err vdd vdd sg13_hv_pmos w=64u l=10u ng=8
xsk z nr vss vss sg13_hv_nmos w=120u l=10u ng=12 ; 12 uA sink, for the gm that the vtr load needs
xrc z zc vss rppd w=1u l=190u ; zero nulling, 50 kOhm
xcc zc err cap_cmim w=98u l=98u ; 14 pF Miller, vtr carries six generator inputs

* SOURCE AT VCM
* Two identical pairs put the midpoint of rep_d1 and rep_s at vcm.
xts1 cs1 pbias vdd vdd sg13_hv_pmos w=1.6u l=4u ; 2 uA tail
xts2 cs2 pbias vdd vdd sg13_hv_pmos w=1.6u l=4u ; 2 uA tail
xs1 ns rep_d1 cs1 cs1 sg13_hv_pmos w=40u l=10u ng=4 ; drain sense, bulk at common source
xs2 n1s vcm cs1 cs1 sg13_hv_pmos w=40u l=10u ng=4 ; vcm input
xs3 ns rep_s cs2 cs2 sg13_hv_pmos w=40u l=10u ng=4 ; source sense, bulk at common source
xs4 n1s vcm cs2 cs2 sg13_hv_pmos w=40u l=10u ng=4 ; vcm input
xs5 ns ns vss vss sg13_hv_nmos w=4u l=10u ; mirror load, no degeneration: the pairs need the headroom
xs6 n1s ns vss vss sg13_hv_nmos w=4u l=10u ; mirror output
xs7 rep_s n1s_fb vss vss sg13_hv_nmos w=20u l=10u ; sinks the unit and cascode currents
xcs rep_s n1s cap_cmim w=28u l=28u ; 1.2 pF Miller

* WIRE LOADS
* Estimates, until the block is drawn.
xw_z z vss cparasitic c=10f
xw_err err vss cparasitic c=10f
xw_pa pa vss cparasitic c=10f
xw_rep_g1 rep_g1 vss cparasitic c=15f
xw_rep_g3 rep_g3 vss cparasitic c=15f
.ends vt_replica_core

* The ports after vss come out apart so that the loop testbench can open both loops between a
* node and what it drives. Every other user joins them here.
.subckt vt_replica rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vcm vtr nbias pbias vdd vss
xcore rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vcm vtr nbias pbias vdd vss z z n1s n1s vt_replica_core
.ends vt_replica
