.subckt out_filter inp inn outp outn vss

* POLE AT 0.45 MHZ
* With the 2 pF load on each pin. No DC current flows, so the filter adds no offset or distortion.
* The capacitor is kept small because it hangs on the op-amp's outputs while they float for a
* Kelvin read, and 8 pF there slowed the reads of R_F at fast_hot by 1.5%.
xrp inp outp vss rppd w=1u l=338u ; 88 kOhm
xrn inn outn vss rppd w=1u l=338u
xcp outp vss cap_cmim w=36.5u l=36.5u ; 2 pF
xcn outn vss cap_cmim w=36.5u l=36.5u

.ends out_filter
