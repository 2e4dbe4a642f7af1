.subckt vt_replica_core rep_d1 rep_d2 rep_d3 rep_d4 rep_g1 rep_g2 rep_g3 rep_g4 rep_s vcm vtr nbias pbias vdd vss
+ z z_fb n1s n1s_fb standby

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

* LOCAL NMOS REFERENCE
xib nr pbias vdd vdd sg13_hv_pmos w=0.8u l=4u ; 1 uA
xnr nr nr vss vss sg13_hv_nmos w=10u l=10u

* START-UP PULL
* With every unit off, the 50 nA sink holds su low and 1 uA is drawn from err, which turns the
* driver on. A tenth of the lower pair's current lifts su to vdd once the units conduct, and the
* pull then carries nothing, so it leaves no error.
xsu1 su pa vdd vdd sg13_hv_pmos w=1u l=10u ; a tenth of the mirror diode
xsu2 su nr vss vss sg13_hv_nmos w=0.5u l=10u ; 50 nA
xsu3 msu su err vdd sg13_hv_pmos w=2u l=2u ; off with su near vdd
xsu4 msu nr vss vss sg13_hv_nmos w=10u l=10u ; 1 uA, limits how far z overshoots

* VTR DRIVER
* Two in series like the mirror devices, so err sits near pa.
xdr z err mdr vdd sg13_hv_pmos w=64u l=10u ng=8 ; sources what the sink leaves over the ladder
xdr2 mdr err vdd vdd sg13_hv_pmos w=64u l=10u ng=8
xsk z nr vss vss sg13_hv_nmos w=120u l=10u ng=12 ; 12 uA sink, for the gm that the vtr load needs
xrc z zc vss rppd w=1u l=190u ; zero nulling, 50 kOhm
xcc zc err cap_cmim w=98u l=98u ; 14 pF Miller, vtr carries six generator inputs

* SOURCE AT VCM
* Two degenerated pairs put the midpoint of rep_d1 and rep_s at vcm. The loop's capacitor sits
* on n1s, off the vtr loop's path. With the vtr loop closed the units' current no longer depends
* on rep_s, so xrsh gives rep_s a conductance of its own; without it rep_s integrates and the
* source loop's phase nears -180 degrees below its crossover.
xts1 cs1 pbias vdd vdd sg13_hv_pmos w=1.6u l=4u ; 2 uA tail
xts2 cs2 pbias vdd vdd sg13_hv_pmos w=1.6u l=4u ; 2 uA tail
xrs1 cs1 es1 vss rppd w=1u l=385u ; 100 kOhm, 0.1 V of degeneration
xrs2 cs1 es2 vss rppd w=1u l=385u
xrs3 cs2 es3 vss rppd w=1u l=385u
xrs4 cs2 es4 vss rppd w=1u l=385u
xs1 ns rep_d1 es1 cs1 sg13_hv_pmos w=40u l=10u ng=4 ; drain sense, bulk at the tail
xs2 n1s vcm es2 cs1 sg13_hv_pmos w=40u l=10u ng=4 ; vcm input
xs3 ns rep_s es3 cs2 sg13_hv_pmos w=40u l=10u ng=4 ; source sense, bulk at the tail
xs4 n1s vcm es4 cs2 sg13_hv_pmos w=40u l=10u ng=4 ; vcm input
xs5 ns ns ms5 vss sg13_hv_nmos w=8u l=10u ; mirror load, two in series for area
xs5b ms5 ns ds5 vss sg13_hv_nmos w=8u l=10u
xs6 n1s ns ms6 vss sg13_hv_nmos w=8u l=10u ; mirror output
xs6b ms6 ns ds6 vss sg13_hv_nmos w=8u l=10u
xrd5 ds5 vss vss rppd w=1u l=289u ; 75 kOhm: 0.15 V, all the pairs' drains can spare
xrd6 ds6 vss vss rppd w=1u l=289u
xrz n1s zs vss rppd w=1u l=577u ; 150 kOhm, zero near 0.5 MHz
xcz zs vss cap_cmim w=37u l=37u ; 2 pF, dominant pole, crossover near 0.3 MHz
xs7 rep_s n1s_fb vss vss sg13_hv_nmos w=20u l=10u ; sinks what xrsh leaves
xrsh rep_s vss vss rppd w=1u l=577u ; 150 kOhm, 3.6 uA

* STANDBY
* Every node that holds a loop's state is switched to a level where it draws no current, so a
* wake-up starts from the same state however long the replica slept. err at vss turns the driver
* fully on, and with every sink and xil off it holds z, vtr and the ladder at vdd. The replica then
* wakes from above, as on a supply ramp, and does not wait for the 1 uA start-up pull.
xsrunp run standby vdd vdd sg13_hv_pmos w=1u l=0.5u ; inverter, run high while running
xsrunn run standby vss vss sg13_hv_nmos w=0.5u l=0.5u
xserr err standby vss vss sg13_hv_nmos w=0.5u l=1u ; err at vss, z and vtr at vdd, xcc from vss to vdd
xspa pa run vdd vdd sg13_hv_pmos w=1u l=1u ; pa at vdd, mirror off
xsnr nr standby vss vss sg13_hv_nmos w=0.5u l=1u ; nr at vss, every sink off
xsn1s n1s standby vss vss sg13_hv_nmos w=0.5u l=1u ; n1s at vss, xs7 off, xcz at vss
xssu su standby vss vss sg13_hv_nmos w=0.5u l=1u ; su at vss

.ends vt_replica_core
