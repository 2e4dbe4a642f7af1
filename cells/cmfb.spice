.subckt cmfb outp outn vcm cmfb nbias pbias vdd vss

* TAILS
xtaila sa pbias vdd vdd sg13_hv_pmos w=8u l=4u ; 10 uA, copy of the reference
xtailb sb pbias vdd vdd sg13_hv_pmos w=8u l=4u ; 10 uA, copy of the reference

* DIFFERENTIAL-DIFFERENCE PAIRS
* The pairs run at a large overdrive so that neither switches fully with 0.3 V
* between an output and vcm. The loop gain then holds at the ends of the swing.
xsensep cmfb outp sa sa sg13_hv_pmos w=12u l=6u ; senses outp
xrefa mirror vcm sa sa sg13_hv_pmos w=12u l=6u ; vcm against outp
xsensen cmfb outn sb sb sg13_hv_pmos w=12u l=6u ; senses outn
xrefb mirror vcm sb sb sg13_hv_pmos w=12u l=6u ; vcm against outn

* DEGENERATED MIRROR
* The output gate is filtered so that the mirror's own pole sits far below the
* loop's crossover and only the direct half of the pairs acts there.
xdiode mirror mirror sdiode vss sg13_hv_nmos w=50u l=10u ng=4 ; 10 uA, large area for offset
xout cmfb filtered sout vss sg13_hv_nmos w=50u l=10u ng=4 ; 10 uA, large area for offset
xrdiode sdiode vss vss rppd w=2u l=154u ; 20 kOhm, 0.2 V of degeneration
xrout sout vss vss rppd w=2u l=154u ; 20 kOhm, 0.2 V of degeneration
xrfilter mirror filtered vss rhigh w=0.5u l=400u ; about 1.1 MOhm, mirror pole below 100 kHz

* LAG-LEAD
* The op-amp's Miller capacitors already integrate the common mode, so the
* loop gets its zero here and crosses over on the resistor alone.
xclead cmfb lead cap_cmim w=100u l=100u ; 15 pF, zero near 0.12 MHz, low enough for the CM margin at fast_hot
xrlead lead vss vss rppd w=0.5u l=170u ; 87 kOhm, sets the crossover near 2 MHz

.ends cmfb
