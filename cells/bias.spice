.subckt bias ibias nbias pbias vdd vss standby

* NMOS REFERENCE
xm1 nbias nbias vss vss sg13_hv_nmos w=4u l=4u ; reference diode, takes the 10 uA from ibias
xm2 feed feed nbias vss sg13_hv_nmos w=16u l=1u ng=2 ; stacked diode, its gate sets the mirror cascode

* PMOS REFERENCE
xm3 mirror nbias vss vss sg13_hv_nmos w=4u l=4u ; copies xm1, 10 uA
xm4 pbias feed mirror vss sg13_hv_nmos w=16u l=1u ng=2 ; cascode, holds xm3 drain at the xm1 level
xm5 pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u ; PMOS reference diode, 10 uA

* IBIAS OPENER
* In standby the pin is left to the bench or chip source, which rises to its own supply (3.72 V at
* fast_hot with the bench's source). xcas, gate on vdd, stops its source near vdd less a
* threshold, so xopen holds at most 3.01 V (fast_hot) and xcas the rest, both under the kit's
* 3.3 V drain-source maximum.
xcas ibias vdd mid vss sg13_hv_nmos w=4u l=0.5u ; cascode, on while running
xopen mid run feed vss sg13_hv_nmos w=4u l=1u ; switch, L = 1 um for a low off leakage

* STANDBY
* Every mirror of the stage off: nbias and feed at vss, pbias at vdd.
xrunp run standby vdd vdd sg13_hv_pmos w=1u l=0.5u ; inverter, run high while running
xrunn run standby vss vss sg13_hv_nmos w=0.5u l=0.5u
xnoff nbias standby vss vss sg13_hv_nmos w=1u l=0.5u
xfoff feed standby vss vss sg13_hv_nmos w=1u l=0.5u
xpoff pbias run vdd vdd sg13_hv_pmos w=1u l=0.5u

* WIRE LOADS
* Estimates, until the block is drawn.
xw_nbias nbias vss cparasitic c=10f
xw_pbias pbias vss cparasitic c=10f
xw_ibias ibias vss cparasitic c=20f
xw_mid mid vss cparasitic c=5f
.ends bias
