Known terminal voltages for the model flag reader

* The test links models and osdi to the kit's ngspice folders.
.lib models/cornerMOShv.lib mos_tt

* NMOS past V_GS, V_DS, V_GB and V_DB
vd1 d1 0 3.5
vg1 g1 0 3.4
xn1 d1 g1 0 0 sg13_hv_nmos w=1u l=1u

* NMOS with its source above its drain: past V_GD, V_SB and V_GB, not V_GS or V_DB
vs2 s2 0 2.0
vg2 g2 0 3.2
xn2 0 g2 s2 0 sg13_hv_nmos w=1u l=1u

* PMOS past V_GS, V_GB and V_DB, within V_DS
vsup sup 0 3.3
vd3 d3 0 1.0
xp3 d3 0 sup sup sg13_hv_pmos w=1u l=1u

* NMOS within every flag
vd4 d4 0 1.0
vg4 g4 0 1.5
xn4 d4 g4 0 0 sg13_hv_nmos w=1u l=1u

.control
pre_osdi osdi/psp103.osdi
listing e > flags_netlist
op
print all > flags_nodes_known
.endc
.end
