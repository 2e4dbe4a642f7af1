.subckt opamp inp inn outp outn cmfb amp_off nbias pbias vdd vss

* INPUT STAGE
xtail tail pbias vdd vdd sg13_hv_pmos w=48u l=4u ng=6 ; 60 uA, 6x the reference
xinp xn inp tail tail sg13_hv_pmos w=200u l=2u ng=20 ; input pair, bulk at source
xinn xp inn tail tail sg13_hv_pmos w=200u l=2u ng=20 ; input pair, bulk at source
xfixp xp nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 ; 20 uA, 2x the reference
xfixn xn nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 ; 20 uA, 2x the reference
xtrimp xp cmfb strimp vss sg13_hv_nmos w=8u l=2u ; 10 uA, set by cmfb
xtrimn xn cmfb strimn vss sg13_hv_nmos w=8u l=2u ; 10 uA, set by cmfb
xrtrimp strimp vss vss rppd w=1u l=77u ; 20 kOhm, cuts the offset share of xtrimp
xrtrimn strimn vss vss rppd w=1u l=77u ; 20 kOhm, cuts the offset share of xtrimn

* OUTPUT STAGE
xdrvp qp xp vss vss sg13_hv_nmos w=80u l=2u ng=8 ; common source, 70 uA
xdrvn qn xn vss vss sg13_hv_nmos w=80u l=2u ng=8 ; common source, 70 uA
xsrcp cp pbias vdd vdd sg13_hv_pmos w=56u l=4u ng=7 ; 70 uA, 7x the reference
xsrcn cn pbias vdd vdd sg13_hv_pmos w=56u l=4u ng=7 ; 70 uA, 7x the reference

* OUTPUT CASCODES
* At 3.6 V an output near 0.3 V put 3.31 V across the loads, past the 3.3 V drain-source maximum.
* The cascodes take all but about 0.6 V of it.
xcasp qp pcas cp vdd sg13_hv_pmos w=56u l=1u ng=7 ; cascode of xsrcp
xcasn qn pcas cn vdd sg13_hv_pmos w=56u l=1u ng=7 ; cascode of xsrcn
xpcas pcas pcas vdd vdd sg13_hv_pmos w=1u l=8u ; starved diode, sets the loads' drains about 0.6 V below vdd
xncas pcas nbias vss vss sg13_hv_nmos w=1u l=4u ; 2.5 uA, a quarter of the reference

* MILLER RC
xrzp xp zp vss rppd w=1u l=12u ; 3.1 kOhm, zero resistor
xrzn xn zn vss rppd w=1u l=12u ; 3.1 kOhm, zero resistor
xccp zp qp cap_cmim w=52u l=52u ; Miller capacitor, 4 pF
xccn zn qn cap_cmim w=52u l=52u ; Miller capacitor, 4 pF

* OUTPUT SWITCHES
* The outputs see only these n+ junctions while amp_off is high. A PMOS drain
* with 3 V to its well leaks about 1 nA at 125 C, and an NMOS at zero gate bias
* about 0.5 nA, so neither may sit on an output.
xswp outp on qp vss sg13_hv_nmos w=20u l=0.5u ng=2 ; output switch, on while amp_off is low
xswn outn on qn vss sg13_hv_nmos w=20u l=0.5u ng=2 ; output switch, on while amp_off is low

* SHUTDOWN
* amp_off diode-connects the output stage, which parks qp and qn near the output
* level. The switches then see little voltage and the stage recovers without a
* rail-to-rail step. On release the switches close slowly and the park lets go
* after them: a release within nanoseconds stopped slow supply ramps with
* 'timestep too small'.
xparkp qp park xp vss sg13_hv_nmos w=2u l=0.5u ; diode-connects xdrvp, parks qp near 0.8 V
xparkn qn park xn vss sg13_hv_nmos w=2u l=0.5u ; diode-connects xdrvn, parks qn near 0.8 V
xinvn on amp_off vss vss sg13_hv_nmos w=1u l=0.5u ; amp_off inverter
xinvp on amp_off vdd vdd sg13_hv_pmos w=0.5u l=10u ; amp_off inverter, weak: the switches close over about 2 us
xcon on vss cap_cmim w=26u l=26u ; 1 pF, with xinvp sets that time
xpkn park on vss vss sg13_hv_nmos w=0.5u l=0.5u ; park follows on, so the output stage stays
xpkp park on vdd vdd sg13_hv_pmos w=1u l=0.5u ; parked until the switches have closed

.ends opamp
