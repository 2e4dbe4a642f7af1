.subckt supply_hold req amp_off vdd vss standby

* THRESHOLD
* The tap reaches the sense device's threshold once vdd passes a PMOS diode plus about twice
* that threshold, which tracks what the op-amp's PMOS input pair needs with its gates at vcm.
* Nothing here uses ibias, so the hold is there before the bias is.
xd1 d1 d1 vdd vdd sg13_hv_pmos w=2u l=10u ; diode
xra d1 tap vss rhigh w=0.5u l=993u ; 2.7 MOhm, 0.5 uA at 3.6 V
xrb tap b vss rhigh w=0.5u l=882u ; 2.4 MOhm
xrc b foot vss rhigh w=0.5u l=441u ; 1.2 MOhm, shorted while held, for the hysteresis
xh b held foot vss sg13_hv_nmos w=1u l=1u

* SENSE
* On a slow ramp the sense node crosses the inverter threshold slowly, and the hysteresis then
* snaps it. xcl slows that snap: with only wire loads on these nodes a 5 ms ramp of the stage
* stopped with 'timestep too small' at the trip (tt).
xs low tap vss vss sg13_hv_nmos w=2u l=2u
xl low d1 vdd vdd sg13_hv_pmos w=1u l=10u ; load, half the stack current
xcl low vss cap_cmim w=5u l=5u ; 40 fF
xi1p ok low vdd vdd sg13_hv_pmos w=0.5u l=2u ; long, bounds the crowbar current
xi1n ok low vss vss sg13_hv_nmos w=0.5u l=2u
xi2p held ok vdd vdd sg13_hv_pmos w=1u l=0.5u
xi2n held ok vss vss sg13_hv_nmos w=0.5u l=0.5u

* OUTPUT
* amp_off is req, held or standby. It rises at once, and falls over about 2 us through a weak
* pull-down into 1 pF, so that the op-amp's parking and output switches let go gradually: with a
* fast fall the stage's release stopped 3 of 30 slow supply ramps with 'timestep too small'.
xnp1 m1 req vdd vdd sg13_hv_pmos w=1u l=0.5u
xnp2 m2 held m1 vdd sg13_hv_pmos w=1u l=0.5u
xnp3 nor standby m2 vdd sg13_hv_pmos w=1u l=0.5u
xnn1 nor req vss vss sg13_hv_nmos w=0.5u l=0.5u
xnn2 nor held vss vss sg13_hv_nmos w=0.5u l=0.5u
xnn3 nor standby vss vss sg13_hv_nmos w=0.5u l=0.5u
xop amp_off nor vdd vdd sg13_hv_pmos w=2u l=0.5u
xon amp_off nor vss vss sg13_hv_nmos w=0.5u l=10u ; weak: the release takes about 2 us
xcoff amp_off vss cap_cmim w=26u l=26u ; 1 pF

* STANDBY
* The divider's foot opens, so the tap rises to d1, the sense device holds low at vss and held
* stays low. amp_off is then kept high by standby alone, and the hold draws no current.
xrunp run standby vdd vdd sg13_hv_pmos w=1u l=0.5u ; inverter, run high while running
xrunn run standby vss vss sg13_hv_nmos w=0.5u l=0.5u
xfoot foot run vss vss sg13_hv_nmos w=1u l=1u ; closed while running

* WIRE LOADS
* Estimates, until the block is drawn.
xw_tap tap vss cparasitic c=3f
xw_ok ok vss cparasitic c=5f
xw_held held vss cparasitic c=5f
xw_nor nor vss cparasitic c=5f
.ends supply_hold
