.subckt vddd_detect vddd vdd_ok vdd vss

* LOAD
* rhigh rather than a PMOS string: its -2300 ppm/K raises the load current hot, where the sense
* string's threshold falls, and holds the trip points within 0.77 to 0.85 V over the corners at a
* quarter of the string's current. About 14 MOhm, 0.23 uA at tt; drawn as four segments.
xr1 vdd l1 vss rhigh w=0.5u l=1100u
xr2 l1 l2 vss rhigh w=0.5u l=1100u
xr3 l2 l3 vss rhigh w=0.5u l=1100u
xr4 l3 sense vss rhigh w=0.5u l=1100u

* SENSE
* Five short devices in series sink the load near vddd = 0.82 V; one long device of the same
* size sat in weak inversion and spread the trip points by 0.27 V over the corners.
xn1 sense vddd n1 vss sg13_hv_nmos w=0.5u l=2.3u
xn2 n1 vddd n2 vss sg13_hv_nmos w=0.5u l=2.3u
xn3 n2 vddd n3 vss sg13_hv_nmos w=0.5u l=2.3u
xn4 n3 vddd n4 vss sg13_hv_nmos w=0.5u l=2.3u
xn5 n4 vddd vss vss sg13_hv_nmos w=0.5u l=2.3u

* HYSTERESIS
xh1 sense vddd h1 vss sg13_hv_nmos w=0.5u l=10u ; lowers the falling trip by 40 to 70 mV
xh2 h1 vddd h2 vss sg13_hv_nmos w=0.5u l=10u
xh3 h2 vddd hold vss sg13_hv_nmos w=0.5u l=10u
xhe hold vdd_ok vss vss sg13_hv_nmos w=0.5u l=0.5u ; enables the leg once ok

* OUTPUT
xp5 ok1 sense vdd vdd sg13_hv_pmos w=0.5u l=10u ; long, bounds crowbar current on a slow ramp
xn6 ok1 sense vss vss sg13_hv_nmos w=0.5u l=10u ; long, bounds crowbar current on a slow ramp
xp6 ok2 ok1 vdd vdd sg13_hv_pmos w=1u l=0.5u
xn7 ok2 ok1 vss vss sg13_hv_nmos w=0.5u l=0.5u
xp7 vdd_ok ok2 vdd vdd sg13_hv_pmos w=2u l=0.5u ; drives nine shifters
xn8 vdd_ok ok2 vss vss sg13_hv_nmos w=1u l=0.5u

* WIRE LOADS
* Estimates, until the block is drawn.
xw_vdd_ok vdd_ok vss cparasitic c=10f
xw_sense sense vss cparasitic c=5f
xw_ok1 ok1 vss cparasitic c=3f
xw_ok2 ok2 vss cparasitic c=3f
.ends vddd_detect
