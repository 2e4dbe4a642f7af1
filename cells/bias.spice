.subckt bias ibias nbias pbias vdd vss standby vddd

* NMOS REFERENCE
xm1 nbias nbias vss vss sg13_hv_nmos w=4u l=4u ; reference diode, takes the 10 uA from ibias
xm2 feed feed nbias vss sg13_hv_nmos w=16u l=1u ng=2 ; stacked diode, its gate sets the mirror cascode

* PMOS REFERENCE
xm3 mirror nbias vss vss sg13_hv_nmos w=4u l=4u ; copies xm1, 10 uA
xm4 pbias feed mirror vss sg13_hv_nmos w=16u l=1u ng=2 ; cascode, holds xm3 drain at the xm1 level
xm5 pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u ; PMOS reference diode, 10 uA

* IBIAS OPENER
* In standby the pin is left to the bench or chip source, which rests just above its own supply
* (3.72 V at fast_hot with the bench's source). xopen turns off with its gate on vdd, and xsplit's
* gate goes to vddd, which stops mid near vddd plus a PMOS threshold, so the two share the pin's
* voltage. Both gates sit at vss while running, so the pin conducts as soon as it passes a threshold
* on a supply ramp: NMOS devices with their gates on vdd starved the bias at slow_cold.
xopen mid standby ibias ibias sg13_hv_pmos w=4u l=1u ; off in standby, own well at the pin
xsplit feed split mid mid sg13_hv_pmos w=4u l=1u ; holds the lower share, own well
xsplitp split run vddd vddd sg13_hv_pmos w=0.5u l=0.5u ; split at vddd in standby, own vddd well
xsplitn split run vss vss sg13_hv_nmos w=0.5u l=0.5u ; split at vss while running

* STANDBY
* Every mirror of the stage off: nbias and feed at vss, pbias at vdd.
xrunp run standby vdd vdd sg13_hv_pmos w=1u l=0.5u ; inverter, run high while running
xrunn run standby vss vss sg13_hv_nmos w=0.5u l=0.5u
xnoff nbias standby vss vss sg13_hv_nmos w=1u l=0.5u
xfoff feed standby vss vss sg13_hv_nmos w=1u l=0.5u
xpoff pbias run vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff vddd standby mirror vss sg13_hv_nmos w=0.5u l=0.5u ; mirror at vddd, so xm4 and xm3 share vdd

.ends bias
