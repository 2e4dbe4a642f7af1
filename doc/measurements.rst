Block measurements
==================

These figures were taken on the blocks before the stage was put together, and they set its
sizing. Every figure comes from the schematic, through the named block testbench run as
``signoff sim signoff/agave.toml BENCH --corner CORNER``. Mismatch figures name their sample count.

VCFR unit
---------

A unit is an sg13_hv_nmos of W 2 um and L 10 um with its bulk at vss. The testbench ``unit``
sweeps its gate with 1 mV across it and its source at 0.5, 0.6 and 0.7 V. The threshold is the
max-gm extrapolation, k is the peak gm per volt of drain-source voltage, beta is the slope of the
threshold against the source level, and the degradation is G(V_T + 0.8 V)/G(V_T + 0.3 V) over 8/3.

.. list-table::
   :header-rows: 1

   * - corner
     - V_TN at 0.6 V
     - k of a unit
     - beta at 0.6 V
     - degradation at 0.8 V
   * - tt
     - 0.846 V
     - 28.7 uA/V2
     - 0.248
     - 0.971
   * - slow_cold
     - 0.990 V
     - 38.8 uA/V2
     - 0.239
     - 0.959
   * - fast_hot
     - 0.676 V
     - 19.3 uA/V2
     - 0.261
     - 0.976

From these the design takes:

- A ten-unit string has k_f = 2.87 uA/V2 at tt, so R_F is 1.24 MOhm at vc = 0.3 V. That is below
  the planned 3 to 4 uA/V2, and C_F became 5.6 pF (61 um square of cap_cmim) for a low pole of 22 kHz.
- n = 1 + beta = 1.25 for the generator, so its gain from d or s to g is 0.625.
- The gate of a feedback VCFR must reach 0.725 + 0.8 + 1.02 = 2.55 V at slow_cold with vdd = 3.0 V,
  more than the 2.45 V the architecture allowed for.
- The mobility degradation alone takes 3 to 4% off the pole ratio.

Generator and replica
---------------------

From the testbenches ``gen``, ``replica`` and ``eps`` of the rebuilt generator and replica, run as
``signoff sim signoff/agave.toml gen replica eps gen_loop replica_loop amp --corner
tt,slow_cold,fast_hot -j 2`` (schematic of the blocks; the gen testbench puts vtr at the unit's
V_TN of each corner). The gen testbench reads the generator at R_F2's operating point: the
midpoint gain is g against M = (d + s)/2 over vcm +- 0.19 V with s moving, and its second and
third order are the residues of that sweep. The headroom is the highest g that still tracks within
1 mV. eps is defined by the two-point reading that the tester makes: k_string is the slope of the
string's conductance between vc = 0.3 and 0.8 V, and eps the offset of the line through both
points.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - generator current
     - 83.2 uA
     - 82.9 uA
     - 83.7 uA
   * - gain d to g, s to g
     - 0.6251, 0.6251
     - 0.6252, 0.6252
     - 0.6252, 0.6252
   * - midpoint gain (1 + beta = 1.25)
     - 1.2499
     - 1.2499
     - 1.2501
   * - second and third order at R_F2's swing
     - 0.012, 0.001 mV
     - 0.020, 0.003 mV
     - 0.005, 0.001 mV
   * - headroom of g (margin to vdd)
     - 3.232 V (0.068 V)
     - 2.947 V (0.054 V)
     - 3.499 V (0.101 V)
   * - bandwidth into 0.5 pF and 4 pF
     - 1.17, 1.21 MHz
     - 1.25, 1.36 MHz
     - 1.04, 1.05 MHz
   * - peaking into 4 pF
     - 0.57 dB
     - 0.01 dB
     - 1.93 dB
   * - replica vtr - vcm against the unit's V_TN
     - +0.60 mV
     - -1.62 mV
     - -0.16 mV
   * - replica current, settling of a 20 mV step of vcm
     - 29.3 uA, 5.2 us
     - 32.2 uA, 8.0 us
     - 26.6 uA, 8.9 us
   * - eps of generator and replica
     - -11.6 mV
     - -8.2 mV
     - -8.3 mV

The headroom at slow_cold is 2.947 V against the 2.62 V that R_F2's gate needs at vc = 0.8 V.
The replica rows and eps are from the rebuilt replica (doc/failures.rst, Replica source loop), run as ``signoff
sim signoff/agave.toml replica --corner tt,slow_cold,fast_hot -j 2`` and ``signoff sim
signoff/agave.toml replica_loop eps --corner tt,slow_cold,fast_hot -j 2``. Its settling is the
time from the 20 mV step of vcm until vtr stays within 2% of its own step.
With 20 mismatch samples a corner (the same command with ``gen replica eps --samples 20 -j 3``):

.. list-table::
   :header-rows: 1

   * - figure (sigma of 20 samples)
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - generator offset
     - 0.84 mV
     - 0.81 mV
     - 0.89 mV
     - 1.0 mV (architecture)
   * - generator gain d to g
     - 0.092%
     - 0.105%
     - 0.077%
     - 0.25%
   * - generator midpoint gain
     - 0.033%
     - 0.035%
     - 0.030%
     -
   * - replica vtr error (range)
     - 2.83 mV (-5.9 to +4.5)
     - 2.91 mV (-8.3 to +1.9)
     - 2.81 mV (-6.2 to +4.6)
     -
   * - eps (range)
     - 2.39 mV (-16.8 to -7.9)
     - 2.31 mV (-13.4 to -4.9)
     - 2.07 mV (-12.2 to -4.5)
     - -20 to 0 mV

Every one of the 60 eps samples is inside its window, and at three sigma eps spans -18.5 to
-4.1 mV at tt. The replica's sigma includes the reference unit's own mismatch in that testbench.

Inner loops
-----------

From the testbenches ``gen_loop`` and ``replica_loop`` in the same run. Each loop is opened at a
port of vcfr_gen_core or vt_replica_core with its real load (an R_F half and R_in on the
generator's gate, the six generators on vtr), and its margin comes from Tian's two injections.
The figures are the least over the R_F and R_in loads and over vc = 0.3 and 0.8 V.

.. list-table::
   :header-rows: 1

   * - loop (phase margin, deg)
     - tt
     - slow_cold
     - fast_hot
   * - generator averager
     - 72.0
     - 68.9
     - 62.0
   * - generator threshold servo
     - 75.0
     - 80.1
     - 70.0
   * - generator follower on vcm
     - 72.0
     - 66.0
     - 70.6
   * - generator follower on vc
     - 73.7
     - 65.8
     - 74.3
   * - generator output
     - 89.5
     - 82.5
     - 93.5
   * - replica vtr loop
     - 69.8
     - 77.3
     - 60.9
   * - replica source loop
     - 72.8
     - 78.2
     - 66.0

Each is a row of at least 55 degrees in signoff/agave.toml. The replica's figures are from the
rebuilt replica (``signoff sim signoff/agave.toml replica_loop --corner tt,slow_cold,fast_hot``),
with each loop opened while the other one runs, at 100 points a decade. doc/crossings.rst gives the
same loops at the crossings.

Margins under the stricter script
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

measure/loop_gain.py, which measure/inner_loops.py shares, now wraps the phase into -180 to 180
degrees and prints a margin of -180 degrees, with the reason on stderr, when the loop gain
crosses unity more than once, when its phase rises by more than 90 degrees below the crossover,
or when the margin had to be wrapped. Every loop testbench (loop, amp, gen_loop, replica_loop)
sweeps 100 points a decade. Before the output filter, the stage's loop testbench read the same
margins under it as before at every corner (74.3 and 63.6 degrees at fast_hot, ``signoff sim
signoff/agave.toml loop --corner tt,slow_cold,fast_hot``); with the filter, the loop is opened at
the op-amp's own outputs, ahead of the filter, and reads at least 83.7 degrees (differential,
fast_hot, vc = 0.3 V) and 66.2 degrees (common mode, fast_hot, vc = 0.8 V) in the run of the
Electrical characteristics in doc/datasheet.rst. The replica's loops pass it too (Inner loops,
above), and so does every generator loop but one. The generator's output loop fails the new
rules at four of the six points of corner and vc, with 92.9 to 100.2 degrees of wrapped margin at
its first crossing (doc/failures.rst, "Generator output loop: a phase that rises below
crossover"). At tt the other generator loops read 71.7 (averager), 75.0 (servo), 72.0 (follower
on vcm) and 73.7 degrees (follower on vc), from ``signoff sim signoff/agave.toml gen_loop --corner
tt``.

The denser sweep costs little, because each of the loop testbench's five .ac runs starts from its
own 100 us operating-point transient, which takes most of the run: 87 s at tt and vc =
0.3 V with 100 points a decade against 90 s with 20, and 85 to 121 s a run over the corners.

Op-amp, CMFB and bias
---------------------

From the testbench ``amp`` in the same run, where ideal resistors stand in for the VCFRs at the
vc = 0.3 V value of each corner and the kit's MIM capacitor, with 0.4 pF of channel share, for
C_F. The loaded GBW is the unity-gain frequency of the op-amp's own gain at its pins inside the
closed stage. The stage's loop testbench gives the figures of the real stage (README).

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain
     - loaded GBW
     - phase margin DM
     - phase margin CM
     - CM error
   * - tt
     - 92.2 dB
     - 20.0 MHz
     - 76.6 deg
     - 71.4 deg
     - -0.11 mV
   * - slow_cold
     - 93.7 dB
     - 26.2 MHz
     - 84.2 deg
     - 75.0 deg
     - -0.07 mV
   * - fast_hot
     - 88.0 dB
     - 15.3 MHz
     - 68.1 deg
     - 65.3 deg
     - -0.18 mV

The CM margins include the CMFB's 15 pF lead capacitor. Op-amp and CMFB draw 221 uA at tt. With 30 mismatch samples a corner, the input offset sigma is
0.71 to 0.74 mV and the common-mode error reaches 2.5 mV (mean plus three sigma, fast_hot). With
amp_off high each output leaks 0.29 pA at fast_hot, and the stage recovers in 3.7 to 5.9 us.

Gain at 1 Vpp against small-signal gain
---------------------------------------

R_F's cubic term compresses the gain at full swing. At vc = 0.3 V, the function testbench's gain
error in transient at 1 Vpp (clean-clone CI run of dbb4e39) against the gain testbench's
small-signal error at 1 kHz on the nominal circuit (``signoff sim signoff/agave.toml gain --corner
tt,slow_cold,fast_hot --samples 0``), both on the extracted array:

.. list-table::
   :header-rows: 1

   * - corner
     - 1 Vpp, transient
     - small signal
     - difference
   * - tt
     - -0.476%
     - -0.113%
     - 0.36%
   * - slow_cold
     - -0.454%
     - -0.077%
     - 0.38%
   * - fast_hot
     - -0.568%
     - -0.196%
     - 0.37%

With one R_F a half the difference was 0.85% at tt. Splitting R_F halved the voltage across each
string, and the difference fell by more than half.

Random gain error
-----------------

The gain testbench with mismatch left in one group of devices at a time, every other kit device
with mm_ok=0 (``make breakdown``: measure/mismatch_groups.py writes the cell copies, and each group
runs as ``signoff sim signoff/agave.toml gain --schematic -D cell_folder=... --at vc=0.3``, 30
samples, fixed seed). These runs were made on the split R_F with the generator before its rebuild,
on the schematic array, since the extracted netlist keeps every unit's mismatch.

.. list-table::
   :header-rows: 1

   * - mismatch in
     - sigma of the gain error, tt
     - fast_hot
     - tt at vc = 0.8 V
   * - every device
     - 0.678%
     - 0.713%
     - 0.308%
   * - the six generators
     - 0.618%
     - 0.639%
     - 0.254%
   * - the VCFR units
     - 0.167%
     - 0.169%
     - 0.081%
   * - replica (its cell and its four units)
     - 0.004%
     - 0.006%
     - not run
   * - op-amp and CMFB
     - 0.005%
     - 0.006%
     - not run
   * - bias, mux, shifters, detector
     - 0.0002%
     - not run
     - not run

The generators carried 80 to 83% of the variance. Read as sqrt((a/(V_C + eps))^2 + b^2) from both
ends of vc, the generators gave 1.75 mV of V_C-type error (about 2.0 mV a generator, against
their 1.73 mV offset sigma) and 0.12% of gain-type error, and the
VCFRs 0.45 mV of V_TN and 0.057% of k. So the generator's offset was the term to cut, and it was
cut to 0.81 to 0.89 mV (Generator and replica).

After the rebuild, on the extracted array, with 30 samples a corner (``signoff sim
signoff/agave.toml gain offset --corner tt,slow_cold,fast_hot -j 3``):

.. list-table::
   :header-rows: 1

   * - corner
     - gain error at vc = 0.3 V, sigma
     - range of 30 samples
     - offset, sigma
   * - tt
     - 0.280%
     - -0.94 to +0.26%
     - 0.84 mV
   * - slow_cold
     - 0.265%
     - -0.83 to +0.28%
     - 0.80 mV
   * - fast_hot
     - 0.276%
     - -1.04 to +0.13%
     - 0.88 mV

gain_error, mean and three sigma, is -1.18% at worst (fast_hot), against 3% and the 1.5%
stretch; the offset is -3.13 mV against 6 mV.

VCFR array
----------

From ``signoff run signoff/vcfr_array.toml`` (SIGNOFF PASS) on build/gds/vcfr_array.gds, which
layout/vcfr_array.py draws from the kit's sg13_hv_nmos PCell. A 10 by 11 grid at a pitch of 12
by 6 um holds the 100 units of the six VCFRs, the replica's four and six dummies, inside a ring of
52 dummies. Zero DRC errors, LVS matched on 104 devices and 24 ports, 11842 um2, and 574 fF of
extracted wiring capacitance. The largest
offset of a VCFR's centroid from the array's centre is 0.54 of a pitch. The row array_ratio, the
conductance of R_in against R_F with the extracted netlist at vc = 0.3 and 0.8 V, is 4 within
2.3e-5%. layout/check_rules.py measures, on the same GDS, 2.75 um from any active device to its
nearest substrate tie (LU.b) and 0.62 um between wide metal 1 lines; metal 2 and 3 have no wide
lines, and metals 4 to TopMetal2 are empty.

Extracted wiring per net: 183 and 186 fF on the gates of R_in (g_inp, g_inn, of which 21 fF
between them), 33 to 36 fF on each R_F gate, 12.1 and 11.3 fF on sump and sumn, about 5.6 fF on
inp and inn. With it, the pole testbench at tt reads 22.544 and 61.000 kHz against 22.534 and
60.975 kHz on the schematic (the stage before the generator's rebuild).

Test access
-----------

From the testbenches ``mux_leak``, ``shifter`` and ``detect``. The leakage row was run again on
the mux with fbmid (``make crossings`` at slow_cold, and at tt with slow and with fast passives,
0.88 pA at both; fast_hot by ``signoff sim signoff/agave.toml mux_leak --corner
fast_hot``). Below 1 pA it is the 1 TOhm shunt that the configuration puts on every node
(rshunt), not the switches. On fbmid, 46 pA through R_F2 at fast_hot is about 21 uV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - mux leakage into sump, sumn or fbmid, all routes open
     - 0.88 pA
     - 0.85 pA
     - 46 pA
   * - mux load on a summing node, with 30 fF of wiring
     - 32 fF
     - 35 fF
     - 29 fF
   * - force and sense switch on-resistance
     - 4.7, 9.6 kOhm
     - 4.1, 8.6 kOhm
     - 5.7, 11.4 kOhm
   * - shifter delay, a rising and falling
     - 1.1, 3.3 ns
     - 1.4, 4.7 ns
     - 1.0, 3.1 ns
   * - shifter current once settled
     - 1.1 nA
     - 0.5 nA
     - 2.0 nA
   * - detector trip, vddd rising and falling
     - 0.820, 0.776 V
     - 0.832, 0.799 V
     - 0.848, 0.779 V
   * - detector current with vddd valid
     - 0.23 uA
     - 0.14 uA
     - 0.41 uA
   * - detector peak current, vddd swept over 500 us
     - 171 uA
     - 134 uA
     - 194 uA

The detector stays on in standby, so its load was cut from 1.17 to 0.23 uA at tt. Its rhigh load
(about 14 MOhm) draws more current hot, which offsets the sense string's falling threshold, and
the trip points now lie within 0.776 to 0.848 V at the lock's corners against 0.740 to 0.894 V
before (``signoff sim benches/crossings.toml detect`` at the three corners). At fast_hot the
load draws 0.41 uA, which the standby figure at that corner includes. The peak current is the
output inverter's crowbar while vddd sweeps slowly through the trip, bounded by its long
devices as before.

Devices past the kit's model flags
----------------------------------

The hv models flag V_GS, V_GD and V_DS above 3.0 V and V_SB and V_DB above 1.6 V. ``make
model-flags`` on dcf9404 finds 226 of 660 transistors past a flag at 3.6 V (fast_hot and
slow_cold, 64 operating points each); doc/datasheet.rst lists them by block with their reasons.
Against the run before the op-amp's cascodes, the output-stage PMOS loads (V_DS 3.31 V then) and
the generator's servo load xv6 (3.04 V) no longer appear. New are the cascodes themselves (V_DB
3.25 V), the supply hold's logic, the op-amp's park inverter, and the rebuilt replica's start-up
sink xsu2, which holds 3.58 V from drain to source once the replica runs: past the kit's 3.3 V
maximum, and open. None of these has been judged against the kit's reliability rules.

With standby and the quadratic term, ``make model-flags`` on 1171941 runs four standby
points as well and finds 346 of 844 transistors past a flag: 278 in operation and 266 in standby
(the same script on each mode's folders apart). In operation the new ones are the standby
inverters (V_DS 3.6 V, as the other vdd-domain logic), the standby switches whose drains sit on
loop nodes (V_DB), and the quadratic term's tail xqt (V_DB 2.31 V). The kit's 3.3 V drain-source
maximum is passed by 85 transistors in operation and by 112 in standby, 79 of them only in
standby.

Stop band
---------

Above its pole the stage must fall as one pole, far enough that a tone near an ADC's sampling rate
does not alias back. Two project rows hold it there, at every corner and both ends of vc:

- stopband_rejection: the least rejection from 10 to 90 MHz, against the passband, at least 60 dB;
- one_pole_excess: the largest excess of the response over the one-pole line H_0/(1 + jf/f_p)
  through its own -3 dB point f_p, from f_p to 1 MHz, at most 3 dB. Falling below the line is
  allowed.

Both are read from the pole testbench's own sweep, which runs from 100 Hz to 100 MHz at 100
points a decade, together with the differential input resistance at 1 kHz (row input_resistance,
reported and not bound). The testbench thus needs no operating point of its own.

The stage as first built
~~~~~~~~~~~~~~~~~~~~~~~~

The response stopped falling near 3 MHz and stayed about 40 dB under the passband up to 90 MHz.
Between 0.2 and 1 MHz it also lay well above the one-pole line. From the response testbench
(``signoff sim benches/datasheet/datasheet.toml response --corner tt --at vc=0.3,0.8``) and an
unchanged copy of the stage in the diagnosis runs below, at slow_cold and fast_hot, all on the
extracted array:

.. list-table::
   :header-rows: 1

   * - corner
     - excess over one pole, vc = 0.3, 0.8 V
     - least rejection, 10 to 90 MHz
   * - tt
     - 6.25, 4.49 dB
     - 39.5, 38.8 dB
   * - slow_cold
     - 5.17, 3.13 dB
     - 38.9, 38.2 dB
   * - fast_hot
     - 7.42, 6.75 dB
     - 39.5, 38.2 dB

Diagnosis
~~~~~~~~~

Copies of agave_core with one part replaced were run, in the pole testbench's fixture, with the
sweep taken to 100 MHz (scratch decks, not committed, ``signoff sim`` on a configuration that
includes signoff/agave.toml, tt, extracted array). An ideal gate drive is a controlled source that
holds a gate at vtr + vc - 30 mV + 1.25((d + s)/2 - vcm), the generator's own law with its
centring step. These sources serve the diagnosis only.

.. list-table::
   :header-rows: 1

   * - stage, tt
     - excess, vc = 0.3, 0.8 V
     - least rejection, 10 to 90 MHz
   * - as built
     - 6.25, 4.49 dB
     - 39.5, 38.8 dB
   * - all six gates driven ideally, no generators
     - 1.66, 0.30 dB
     - 39.1, 35.0 dB
   * - R_in's gates driven ideally, no R_in generators
     - 2.01, 0.97 dB
     - 39.5, 35.4 dB
   * - R_F's gates driven ideally, no R_F generators
     - 5.73, 3.81 dB
     - 38.1, 37.4 dB
   * - R_in's gates driven ideally, R_in's generators still reading inp and sump
     - 3.84, 1.53 dB
     - 36.8, 34.2 dB
   * - op-amp replaced by an ideal one of 1 GHz
     - 6.21, 4.34 dB
     - 41.6, 39.2 dB
   * - R_in's gates driven ideally through a first-order low-pass at 30 kHz
     - 0.08, 0.18 dB
     - 79.0, 56.5 dB
   * - the same at 100 kHz
     - 1.06, 0.54 dB
     - 76.4, 57.0 dB
   * - the same at 300 kHz
     - 2.50, 1.63 dB
     - 69.5, 58.2 dB
   * - the same at 1 MHz
     - 3.47, 2.82 dB
     - 59.6, 58.3 dB
   * - the same at 3 MHz
     - 3.25, 2.28 dB
     - 50.4, 48.3 dB
   * - the same at 10 MHz
     - 2.51, 1.46 dB
     - 42.5, 39.1 dB
   * - the same at 100 kHz, R_in's generators still reading inp and sump
     - 1.00, 0.56 dB
     - 41.5, 41.8 dB

The excess below 1 MHz comes from R_in's generator, not from the op-amp:

- R_in's gate follows its channel's midpoint, so it carries 0.625 of the input, and the channel
  couples it to the summing node through about 4.8 pF. To first order the string passes
  sC(0.3125 h - 1/6) v_in into sump besides v_in/R_in, where h is the generator's response.
  With h real this is a capacitance. A lag phi turns part of it into a conductance
  omega C 0.3125 abs(h) sin(phi), which adds to 1/R_in.
- In the stage the generator's response into R_in's gate lags 36 degrees at 300 kHz and 152
  degrees at 1 MHz (vc = 0.3 V, tt), with a resonance near 0.8 MHz, and 24 and 81 degrees at
  vc = 0.8 V. At 300 kHz and vc = 0.3 V the added conductance is about 1 uS against 3.2 uS for
  1/R_in, which is the 2.3 dB that the response stands above the ideal drive there.
- The low-passed drive shows that the excess is worst for a drive bandwidth near 1 MHz, where the
  generator sits. A drive far above 10 MHz or well below the 1 MHz corner avoids it, and only the
  slow one can be built.
- The ideal drive leaves 1.7 dB (vc = 0.3 V), the channel's own share. The generator's input
  capacitance from d to s, a direct path from inp to sump, adds 1.8 dB.

The floor above 5 MHz is set by two capacitive paths from inp to sump. Above about 30 MHz the
op-amp no longer holds sump, and the output follows sump through C_F against the 2 pF load
(-2.3 dB, nearly in phase), so it is a capacitive divider and flat with frequency:

- R_in's generator reads inp and sump on the gates of its averager pairs, whose capacitances meet
  at the pairs' tails and the divider tap. With R_in's gates held by the low-passed drive, the
  floor is 41.5 dB with these inputs connected and 76.4 dB (vc = 0.3 V) without them.
- R_in's gate still carries 9 to 19% of the input from 10 to 90 MHz, since the generator's output
  stage does not hold it against the channel's coupling. This costs about 2 dB more.
- With the gates driven ideally at full bandwidth, the floor is 35 to 39 dB. R_in's channel then
  passes the gate's signal straight to sump.

Gate filter of R_in
~~~~~~~~~~~~~~~~~~~

Each R_in gate is now driven through 260 kOhm of rppd, with 5 pF of cap_cmim from the gate to vss
(cells/agave.spice). With the gate's own 4.8 pF the drive's corner is about 62 kHz, and above it the
gate is held, which also removes the second path of the floor. The generator cell itself is not
changed. Three sizes of the same corner were compared on the stage (scratch decks as above, extracted
array), before the output filter:

.. list-table::
   :header-rows: 1

   * - gate filter
     - excess, tt
     - slow_cold
     - fast_hot
     - least rejection, all corners
   * - 65 kOhm, 20 pF
     - 1.06, 0.37 dB
     - 0.64, 0.18 dB
     - 1.72, 0.76 dB
     - 40.2 dB
   * - 130 kOhm, 10 pF
     - 0.83, 0.31 dB
     - 0.49, 0.17 dB
     - 1.38, 0.60 dB
     - 40.1 dB
   * - 260 kOhm, 5 pF
     - 0.57, 0.30 dB
     - 0.32, 0.19 dB
     - 0.97, 0.49 dB
     - 40.1 dB

The smallest capacitor gives the least excess at every corner and takes the least area. The lag
near the pole adds a little conductance there too, so with it the -3 dB points rise by 1.3 to 2.0%
at vc = 0.3 V and by 2.3 to 2.8% at 0.8 V. The generator's inner loops keep their margin with R_in's gate behind
the filter (``signoff sim signoff/agave.toml gen_loop --corner tt,slow_cold,fast_hot --at
vc=0.3,0.8 -j 2``, schematic): at least 63.2 degrees (averager, fast_hot, vc = 0.8 V, against 62.0
before), and 92.9 degrees for the output follower. The gate's lag at 1 kHz is under one degree, and
THD is unchanged (below).

Output filter
~~~~~~~~~~~~~

The passive filter (cells/out_filter.spice) lies outside the loop, between the op-amp's outputs and
the pins: 88 kOhm of rppd and 2 pF of cap_cmim a side, which with the 2 pF load put one pole at
0.45 MHz. It carries no DC current, so it adds no offset or distortion. R_F2, C_F, the CMFB, the
generators and the mux stay on the op-amp's own outputs (amp_outp, amp_outn), and the pins outp and
outn are the filter's outputs. The capacitor is small because the op-amp's outputs float during a
Kelvin read, and the filter's capacitance then settles through R_F1 and R_F2 in series. With
8 pF the reads of R_F1 came out 1.7% low at fast_hot (doc/failures.rst).

With the 2 pF behind the filter, the op-amp's outputs see only C_F at high frequency, and their own
response rises toward 90 MHz. There the rejection is 44 to 53 dB at 10 MHz and 34 to 36 dB at
90 MHz over the corners (scratch copy of the stage as committed, saving the op-amp's outputs). The
filter takes 25 to 28 dB off at 10 MHz and 44 to 47 dB at 90 MHz, so the least rejection at the pins
lies at 10 MHz.

From the pole testbench (``signoff sim signoff/agave.toml pole --corner tt,slow_cold,fast_hot
--samples 0 -j 2``, extracted array):

.. list-table::
   :header-rows: 1

   * - corner
     - excess over one pole, vc = 0.3, 0.8 V
     - least rejection, 10 to 90 MHz
     - -3 dB frequency, vc = 0.3, 0.8 V
     - input resistance at 1 kHz, differential
   * - tt
     - 0.26, 0.00 dB
     - 73.0, 73.6 dB
     - 22.77, 61.32 kHz
     - 619, 226 kOhm
   * - slow_cold
     - 0.07, 0.00 dB
     - 75.9, 77.3 dB
     - 28.05, 73.34 kHz
     - 458, 169 kOhm
   * - fast_hot
     - 0.67, 0.03 dB
     - 69.4, 69.5 dB
     - 17.12, 46.40 kHz
     - 910, 336 kOhm

The least rejection is 69.4 dB at fast_hot against 60 dB, and the largest excess 0.67 dB against
3 dB. An excess of 0.00 dB means that the response lies on or below the line from its -3 dB point
on. The pole ratio is at least 2.615 (slow_cold) and the -3 dB points at tt are 22.77 and
61.32 kHz. At tt and -40 C and 125 C (the pole_drift runs of the same command) the least rejection
is 72.0 dB and the largest excess 0.61 dB.

Model against the transistors
-----------------------------

model/agave_model.sv integrates H(s) = -G/(1 + s/w_p + (1 + G)s/w_t + s^2/(w_p w_t)) with
w_p = k_f(V_C + eps)/C_F,eff and C_F,eff = C_F + C_g/48 (derived in the model's notes). The model
testbench (model/model.py, ``signoff sim signoff/agave.toml model --corner
tt,slow_cold,fast_hot -j 2``) takes every parameter from the transistors at the corner: k_f and
eps from the tester's reads of R_F1 and R_F2 through the mux at +-50 nA and vc = 0.3 and 0.8 V,
C_F from a simulation of the cap_cmim, the channel share from the extracted unit, and w_t as the
op-amp's gain-frequency product where its phase passes -90 degrees. Nothing is fitted to the
-3 dB frequency it is then compared on, which comes from the stage's own .ac on the extracted
array.

.. list-table::
   :header-rows: 1

   * - corner
     - k_f
     - eps
     - C_F, C_F,eff
     - w_t / 2 pi
     - transistors at vc = 0.3, 0.8 V
     - model
     - error
   * - tt
     - 2.802 uA/V2
     - -11.5 mV
     - 5.591, 5.612 pF
     - 13.07 MHz
     - 22.456, 60.796 kHz
     - 22.767, 61.463 kHz
     - +1.39, +1.10%
   * - slow_cold
     - 3.747 uA/V2
     - -8.3 mV
     - 6.148, 6.168 pF
     - 13.70 MHz
     - 27.643, 74.181 kHz
     - 27.971, 74.848 kHz
     - +1.19, +0.90%
   * - fast_hot
     - 1.879 uA/V2
     - -7.3 mV
     - 5.035, 5.055 pF
     - 11.90 MHz
     - 16.934, 45.533 kHz
     - 17.213, 46.143 kHz
     - +1.65, +1.34%

At tt and -40 C the model is 1.02 to 1.38% high (33.87 against 33.41 kHz at vc = 0.3 V), and at
125 C 1.14 to 1.45% (14.32 against 14.12 kHz), from the same command with ``--corner tt --at
temp=-40,125``. The reads agree with the stage's in-circuit input conductance within 0.06%.

The model sits 0.9 to 1.65% high everywhere. C_F,eff as defined leaves out the capacitance from d
to s of the two feedback generators, about 0.23 pF each at 10 kHz in a scratch deck of the
generator (not committed), or about 0.12 pF across R_F. With it, the error would be about -0.7 to
-1.0%. It was not added, since it changes the definition of C_F,eff.

Records on the model (``make model-records``, outside CI) with the parameters of each corner:

- The pole rises from 22.77 to 61.46 kHz over vc = 0.3 to 0.8 V at tt, nearly linearly (26.68,
  30.58, 34.48, 38.36, 42.23, 46.10, 49.95, 53.80 and 57.64 kHz at 0.35 to 0.75 V), from 27.97 to
  74.85 kHz at slow_cold and from 17.21 to 46.14 kHz at fast_hot.
- At tt the pole runs from 33.87 to 89.47 kHz at -40 C and from 14.32 to 38.51 kHz at 125 C.
- The gain at 1 kHz is 3.99615 to 3.99947 over vc at tt, which is the pole's droop alone, and it
  is flat from 1.25 to 250 mV of input, since the model is linear.
- The tester's procedure on the model recovers k_f and eps to 2e-7% and 5e-9 mV.
- Setting vc for a wanted pole from the two-point read with C_F taken as 5.6 pF misses by -0.99%
  at 25 kHz and -1.74% at 50 kHz at tt, but by +9.7% at fast_hot (25 kHz) and -10.4% at
  slow_cold (50 kHz). The read cannot see the MIM capacitor's +-10%, so a part that needs its pole
  closer than that needs a pole measurement as well.

Supply and common-mode rejection with mismatch
----------------------------------------------

``make rejection`` runs the noise testbench (benches/noise.sp) on 10 fixed-seed mismatch samples
at tt with vc = 0.3 V, transistors with the extracted array, and keeps the log in
build/views/rejection.log; the run below is of the stage with both filters and the cascoded
op-amp (dcf9404). Each figure is the ratio of the disturbance (vdd, or both inputs together) to
the differential output that it causes. The run without mismatch reads 140.8, 78.1 and 92.9 dB.

.. list-table::
   :header-rows: 1

   * - sample
     - from vdd, 1 kHz
     - from vdd, 100 kHz
     - from the input common mode, 1 kHz
   * - 1
     - 110.5 dB
     - 55.9 dB
     - 61.1 dB
   * - 2
     - 108.8 dB
     - 67.6 dB
     - 47.1 dB
   * - 3
     - 118.8 dB
     - 66.2 dB
     - 51.2 dB
   * - 4
     - 110.6 dB
     - 56.4 dB
     - 70.7 dB
   * - 5
     - 117.5 dB
     - 58.6 dB
     - 54.0 dB
   * - 6
     - 117.6 dB
     - 53.6 dB
     - 49.3 dB
   * - 7
     - 107.1 dB
     - 54.6 dB
     - 63.6 dB
   * - 8
     - 113.6 dB
     - 64.1 dB
     - 55.8 dB
   * - 9
     - 109.4 dB
     - 63.7 dB
     - 44.5 dB
   * - 10
     - 134.0 dB
     - 58.7 dB
     - 52.3 dB

The samples also leave the noise nearly where it was: 546 to 559 nV/rtHz at 1 kHz and 101.0 to
101.4 uV from 10 Hz to 1 MHz.

Cost of a run, and CI time
--------------------------

Every stage testbench finds its operating point by ngspice's transient method, 100 us in steps of
100 ns (signoff/agave.toml, init), and ngspice repeats it for each analysis of a deck. It takes
most of a short run: the gain testbench, one .ac point, spent 50 of its 52 s in the operating point
at tt (ngspice's rusage, on a loaded machine; 36 s on its own). The cost was measured before any
change to it, on the gain testbench at tt:

- 30 us in place of 100 us took as long (40 s against 36 s) and moved the gain error from -0.117%
  to -0.892%, so the loops are not settled by then;
- steps of 250 ns stopped the transient operating point on four of the first five mismatch
  samples, and a 1 us step on the nominal run, after 3.5 minutes;
- in the loop testbench, the first operating point found once and each .ac then left to Newton
  from it (as the generator's loop testbench does): Newton failed from there, gmin and source
  stepping failed, and ngspice fell back to the transient method at its default length, so the
  run took 200 s against 87 s and read other margins.

So the operating point stays as it is, and the time was cut elsewhere. The stop band and the input
resistance come from the pole testbench's own sweep, with no run of their own. thd_mismatch, which
the lock does not name, keeps its 10 samples at tt alone (it ran 10 at slow_cold and 10 at
fast_hot). The thd testbench runs 3 ms instead of 4 ms and reads the same two periods from 1 ms
(-58.36 dBc at tt and -58.029 dBc at slow_cold, the same as the 4 ms run of the same commit, from
``signoff sim signoff/agave.toml thd --corner tt,slow_cold --samples 0``). The function testbench runs 5.5 ms instead of 8 ms: its two windows of two periods start at 1 ms and,
after vc steps at 3.1 ms, at 3.5 ms (they started at 2 and 6 ms), and it reads the same gain
errors at tt, -0.481% and -0.1316% (``signoff sim signoff/agave.toml function --corner tt``);
its runs at slow_cold and fast_hot come from CI (-0.57% at worst, fast_hot). The
sampled rejection, the supply events, the THD sweep and the crossings are make targets with their
records, outside CI.

The clean-clone run of ``.ci/run`` on fde4f60 took 25 minutes on 8 cores (1502 s for ``make
test``, of which the stage's ``signoff run`` spent 1409 s on its rows and 48 s on its planted
faults), against 31 to 35 minutes before the stop band, the views and the supply dip were added.
The run on 54a9c1c took 28 minutes (1656 s) with the same figures.

The run on 1171941, with standby and the quadratic term, took 40 minutes (2377 s for ``make
test``, of which the stage's ``signoff run`` spent 2243 s on its rows and 70 s on its four planted
faults). Added up from the run folders' file times, the stage's testbench runs took about 17200 s
of wall time in all, eight at a time: gain and offset 3155 and 3467 s (90 runs each), mux 2395 s
(6), function 2022 s (3), thd 1736 s (13), loop 994 s (6), startup 662 s (3), and the new wake_up,
vddd_loss and standby testbenches 617, 186 and 56 s. The standby testbenches account for about
110 s of the 834 s by which the rows' time rose from 1409 s; the rest has not been traced, since
no run folders of the earlier run were kept to compare.

Controller
----------

The controller testbench (tests/ctrl/agave_system_tb.sv, command testbench ``logic``) runs
rtl/agave_ctrl.sv around the real-number model with tt parameters and makes 7299 checks: the
tester procedure on all six VCFRs, locking from every route with 0x00, other bytes and reset,
all 256 bytes from the unlocked, locked and armed states, frames cut after 1 to 7 bits, and
routes that close two cycles after tck restarts. The reset test (tests/ctrl/agave_reset_tb.sv)
samples every output every 5 ns from the first reset, through power-up with the tester's lines
unknown, reset in mid-frame and in the switching gap. ``signoff sim signoff/agave.toml logic flow
--corner tt -j 2`` gave 0 failures and 0 unknown outputs. The RTL-only testbench (tests/ctrl) still
makes 269 checks.

flow/run.sh takes the controller through the kit's stock OpenROAD flow at a tck of 10 MHz: 35
flip-flops and 22 hold delay cells in 3324 um2 at 39% utilisation. Routed and extracted, it has
28.26 ns of setup slack at the slow corner (1.08 V, 125 C) and 0.098 ns of hold slack at the fast
corner (1.32 V, -40 C), with 5% cell and net derates, and no routing or antenna violation (same
run). The flow ships one RC rule set, so the slow and fast corners scale it by +11% and -11%. The
flow's own make lvs fails as installed and is not used, so no LVS was run on the controller.

Standby
-------

With pd high the bias opens ibias and turns every mirror off, the op-amp's outputs are released
as with amp_off, and each loop node of the generators and the replica sits at a rail (the levels
are stated beside the switches in the cells). Figures are from the schematic with the extracted
array, nominal.

Standby current from a transient, 40 us after the transient operating point (``signoff sim
signoff/agave.toml standby --corner tt,slow_cold,fast_hot`` on e70daa2, with the 0.23 uA
detector). The detector's share comes from a second vddd_detect on supplies of its own in the
same deck.

.. list-table::
   :header-rows: 1

   * - corner
     - total (uA)
     - vdd (uA)
     - vddd (uA)
     - ibias (uA)
     - vddd_detect (uA)
     - rest of the stage (uA)
   * - tt
     - 0.242
     - 0.242
     - 0.00009
     - 0.00002
     - 0.228
     - 0.014
   * - slow_cold
     - 0.154
     - 0.154
     - 0.00008
     - 0.00002
     - 0.143
     - 0.010
   * - fast_hot
     - 0.534
     - 0.533
     - 0.0005
     - 0.0007
     - 0.413
     - 0.121


Only the detector stays on in standby, since its vdd_ok keeps pd valid. The nine level shifters
and the standby inverters have no static current, and the supply hold's divider opens. The rest
is leakage, which grows to 0.12 uA at 125 C. With the earlier 1.17 uA detector the same testbench
read 1.183 uA at tt (393dad1), past the standby_current row's 1 uA.

The opener holds the bench source's compliance voltage. From the same run and from the standby
part of ``make model-flags`` (vdd = 3.6 V, fast_hot and slow_cold, on 393dad1):

.. list-table::
   :header-rows: 1

   * - case
     - ibias pin (V)
     - mid (V)
     - xopen V_DS (V)
     - xsplit V_DS (V)
   * - tt, 3.3 V
     - 3.417
     - 1.336
     - 2.08
     - 1.34
   * - fast_hot, 3.6 V
     - 3.715
     - 1.436
     - 2.28
     - 1.44
   * - slow_cold, 3.6 V
     - 3.717
     - 1.386
     - 2.33
     - 1.39


Both stay under the kit's 3.3 V drain-source maximum. The bias's mirror node sits at vddd, so
its cascode xm4 holds 2.3 V instead of 3.6 V. Elsewhere the parked nodes put the whole supply
across devices that are off: at 3.6 V, 112 transistors hold more than 3.3 V from drain to source
in standby against 50 in operation (route 0, vc = 0.3 V, on aad9b0b), and 82 of them only in
standby. They are the generators' PMOS sources and their output and servo loads (54, nine a
generator), the replica's sources, sinks, mirror and cascodes (11), the op-amp's and CMFB's
tails, cascodes, inverter and park device (8), the supply hold's NOR and foot (4), the ninth
shifter's latch (4) and the bias's inverter. Each is off and holds the supply as an off logic
device does at 3.6 V. None of them has been judged against the kit's reliability rules, and they
are open.

Wake-up with 125 mV of DC differential input, from pd falling until the common mode is within
5 mV of 0.6 V and each output within 1 mV of its own settled value, the gain within 1% of its
own (``signoff sim signoff/agave.toml wake_up vddd_loss --corner tt,slow_cold,fast_hot
--samples 0`` on 393dad1). The vddd_loss testbench loses vddd with pd high, and reads the gain
at DC with the input reversed, so that the offset drops out.

.. list-table::
   :header-rows: 1

   * - corner
     - wake_up (us)
     - settled gain
     - vddd loss, recovery (us)
     - vddd loss, gain error
   * - tt
     - 72.32
     - 3.980
     - 73.01
     - -0.506%
   * - slow_cold
     - 71.98
     - 3.979
     - 72.46
     - -0.522%
   * - fast_hot
     - 78.90
     - 3.979
     - 79.70
     - -0.528%


With 10 mismatch samples at tt (``--samples 10``) wake-up takes 71.1 to 73.4 us (393dad1). It is about three
times the start-up testbench's power-up (25.3 us at tt), and which loop sets it has not been
traced.

``make standby-length`` runs the wake_up testbench at tt after 100 us, 1 ms and 10 ms of standby
(on 393dad1): 72.30, 72.27 and 72.23 us, with the same settled outputs to 10 uV. The target took
7.7 CPU minutes, most of it in the 10 ms run. With the quadratic term (on 1171941) it reads 72.62,
72.90 and 72.85 us, again with the same settled outputs to 10 uV.

The stage's other figures at tt are unchanged by standby (aad9b0b against e5acb0f, ``signoff sim
signoff/agave.toml BENCH --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - testbench
     - figure
     - with standby
     - e5acb0f
   * - gain
     - error_pct
     - -0.1170%
     - -0.117%
   * - pole
     - f_low_khz, f_high_khz
     - 22.742, 61.285
     - 22.74, 61.28
   * - power
     - supply_mw
     - 2.520
     - 2.52
   * - startup
     - settle_us
     - 25.29
     - 25.02
   * - loop
     - pm_dm_deg, pm_cm_deg (vc = 0.3, 0.8 V)
     - 92.48, 92.85; 72.98, 72.11
     - 72.1 (pm_cm, vc = 0.8 V)

The offset testbench reads -0.0000008 mV on the nominal circuit, and the start-up is 0.27 us
later. On 393dad1 at tt, the mux testbench (vc = 0.3 V, with the controller) reads every VCFR
within -0.47% to +0.59% and returns the outputs to -0.11 mV, the supply dip recovers in 3.32 us
(vtr 21.8 us) and the late bias settles in 25.9 us, inside the datasheet's ranges for tt.

CPU per run: standby 28 s, wake_up 55 to 65 s and vddd_loss about 70 s (0.2 us steps), each a
corner.

Quadratic term in the generator
-------------------------------

The generator's linear gain of 1.25 follows the threshold's slope, but the threshold bends with the
channel's potential, and the residue shows as third harmonic. The term -beta2 (M - vcm)^2 is made in
the divider. A current into the tap w lowers y by 100 kOhm times that current, since the averager
holds w at M. A PMOS pair on w and vcm and a double device on the tap w2 = (w + vcm)/2 share one
source, so in square law the pair carries K x^2 / 2 more than the double device (x = w - vcm). The
pair's drains feed w and the double device is mirrored out of w, so only the difference flows.

Sizing
~~~~~~

The unit testbench (``signoff sim signoff/agave.toml unit --corner tt,slow_cold,fast_hot -j 3``,
schematic) gives the threshold's bend from its three source levels, and the bend of the gate that
holds a unit's conductance at vc = 0.3 V with 1 mV across it. The two agree, so mobility adds
nothing to the quadratic term at the midpoint.

We then ran the thd testbench with an ideal term, a behavioural source that subtracted the term
from y ahead of the output follower, in copies of the cells kept outside the project (``signoff
sim signoff/agave.toml thd --corner tt,slow_cold,fast_hot --samples 0 -j 3 -D cell_folder=COPY``,
extracted array), at 0.5, 1 and 2 times the threshold's bend as read from the printed thresholds
(0.0445, 0.0425 and 0.0505 /V at tt, slow_cold and fast_hot). The stage without the term is the
same testbench on e5acb0f (``signoff sim signoff/agave.toml thd --corner tt,slow_cold,fast_hot -j
3``). Every THD figure here is nearly all HD3, and HD2 stays under -120 dBc.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - beta2 of the threshold
     - 0.0446 /V
     - 0.0429 /V
     - 0.0506 /V
   * - beta2 at constant conductance, vc = 0.3 V
     - 0.0451 /V
     - 0.0437 /V
     - 0.0507 /V
   * - THD without the term
     - -58.36 dBc
     - -58.03 dBc
     - -58.14 dBc
   * - THD, ideal term at 0.5 times the threshold's bend
     - -60.99 dBc
     - -60.33 dBc
     - -61.11 dBc
   * - THD, ideal term at the threshold's bend
     - -64.82 dBc
     - -63.48 dBc
     - -65.69 dBc
   * - THD, ideal term at twice the threshold's bend
     - -83.10 dBc
     - -82.31 dBc
     - -73.43 dBc
   * - beta2 of least HD3, from the three
     - 0.085 /V
     - 0.091 /V
     - 0.087 /V


The HD3 amplitude falls in a straight line with beta2 and crosses zero at about twice the
threshold's bend, so the threshold accounts for half of the HD3 without the term. The other half
comes with the voltage across the strings, since a unit with 1 mV across it bends no more than its
threshold. It is the channel's own cubic in V_DS at the low overdrive of its drain end, and in
R_F2, whose midpoint and V_DS both follow the output, it has the shape of the threshold's term.
The generator's own second and third order were 0.012 and 0.001 mV at R_F2's swing (Generator and
replica, above), far below the 1.6 mV of the threshold's term at the peak of M - vcm = 0.19 V. The
term is therefore sized for the least HD3, not for the threshold. From the slope of the HD3
amplitude, THD stays under -60 dBc for beta2 within about 0.07 /V of the optimum.

The built term
~~~~~~~~~~~~~~

K follows the mobility of holes, so the realised beta2 falls with temperature while the optimum
hardly moves. The devices were sized so that the errors at slow_cold and fast_hot are about equal
and opposite. From the gen testbench (``signoff sim signoff/agave.toml gen --corner
tt,slow_cold,fast_hot -j 3``, schematic), whose ideal line now carries the optimum beta2 so that
err2 and err3 are the residues against it, and from the same command with ``--samples 20`` for the
sigmas. The figures in brackets are from the generator before the term, with the testbench's
linear ideal line.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - beta2 realised, and against the optimum
     - 0.0888 /V (1.04)
     - 0.1235 /V (1.36)
     - 0.0581 /V (0.67)
   * - beta2, sigma of 20 samples
     - 0.00045 /V
     - 0.00058 /V
     - 0.00035 /V
   * - second and third order at R_F2's swing
     - 0.111, 0.001 mV
     - 0.963, 0.004 mV
     - 0.855, 0.011 mV
   * - midpoint gain
     - 1.2507 (1.2499)
     - 1.2509 (1.2499)
     - 1.2508 (1.2501)
   * - generator current
     - 83.77 uA (83.22)
     - 83.40 uA (82.86)
     - 84.20 uA (83.65)
   * - offset of g
     - -31.91 mV (-31.83)
     - -34.79 mV (-34.69)
     - -25.71 mV (-25.66)
   * - offset of g, sigma of 20 samples
     - 0.93 mV (0.84)
     - 0.90 mV (0.81)
     - 0.93 mV (0.89)


The term adds 0.54 uA a generator, 3.3 uA for the six, and its systematic zero error moves g by
under 0.1 mV. Its mismatch adds about 0.35 mV of offset sigma, within the generator's 1.0 mV.

Stage with the term
~~~~~~~~~~~~~~~~~~~

On the extracted array. THD is from ``signoff sim signoff/agave.toml thd --corner
tt,slow_cold,fast_hot --samples 0 -j 3``, against the same testbench without the term (Sizing,
above). The gain error comes from ``signoff sim signoff/agave.toml gain --corner
tt,slow_cold,fast_hot --samples 30 -j 3``, and the offset from the same command with ``offset``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - THD with the term (without)
     - -84.93 dBc (-58.36)
     - -66.89 dBc (-58.03)
     - -67.72 dBc (-58.14)
   * - THD, 10 samples
     - -85.9 to -71.9 dBc
     - -66.9 to -65.6 dBc
     - -67.8 to -66.2 dBc
   * - gain error at vc = 0.3 V, mean and 3 sigma of 30 samples
     - -1.04 to +0.82%
     - -0.97 to +0.82%
     - -1.13 to +0.77%
   * - gain error, sigma (before the term)
     - 0.310% (0.280%)
     - 0.299% (0.265%)
     - 0.318% (0.276%)
   * - offset, mean and 3 sigma of 30 samples
     - -2.63 to +2.69 mV
     - -2.50 to +2.56 mV
     - -2.78 to +2.82 mV


THD samples are from ``signoff sim signoff/agave.toml thd --corner tt --samples 10 -j 3``, and the
same command at slow_cold and fast_hot. Before the term, 10 samples at tt read -58.8 to -58.1 dBc.
The pole testbench (``signoff sim signoff/agave.toml pole --corner tt,slow_cold,fast_hot -j 3``)
reads 22.74 and 61.28 kHz at tt, as before, and the start-up testbench (``signoff sim
signoff/agave.toml startup --corner tt,slow_cold,fast_hot -j 3``) settles in 28.1 us at worst
(slow_cold), as before. The function testbench at tt (``signoff sim signoff/agave.toml function
--corner tt``) reads a gain error of -0.10 and +0.03% at the two ends of vc in transient at 1 Vpp,
against -0.13 to -0.48% before the term, since the compression that goes with HD3 is gone too.

The inner loops (``signoff sim signoff/agave.toml gen_loop --corner tt,slow_cold,fast_hot --at
vc=0.3,0.8 -j 3``, schematic) keep their margins. The averager's least margin falls from 62.9 to
62.0 degrees (fast_hot, vc = 0.8 V), and the servo and both followers are unchanged, at 65.7
degrees or more. The output loop still fails at the same four points of corner and vc, with 93.7
to 96.6 degrees at the other two, as before. The term adds one loop of its own, from w through the
divider to w2 and the double device back into w. Opened at the double device's gates in a copy of
the cell with one more pair of ports (the gen_loop testbench on that copy, schematic), with every
other loop closed, its gain is at most 0.020 at
every corner and both ends of vc (near 1 MHz) and never reaches unity, so it has no margin to hold
and no row.

Drawn blocks
------------

Every analog block of the core but the detector, the level shifters, the test mux and the supply
hold is drawn by a short KLayout script of its own in layout/, from the kit's PCells, with
substrate tie rows, a ThickGateOx rectangle over each row of hv devices, Metal2 lanes and Metal3
trunks, and the MIM capacitors over the block. layout/pcells.py holds only what the scripts share
(placing a PCell, vias, ties, the transistor of the bias and the replica core, the lane and trunk
allocator). Each block has a configuration of kind analog with one row on the block alone, and
``signoff run`` on each ends SIGNOFF PASS (zero DRC errors in the kit's deck, an LVS match,
capacitance extracted). The figures below are from those runs on each block's own branch before
it was merged, and from the block testbenches on the same commits.

.. list-table::
   :header-rows: 1

   * - block
     - matching
     - row on the block alone
     - tt, slow_cold, fast_hot
   * - out_filter
     - halves mirrored about the centre line, each 2 pF MIM over its own resistor
     - filter_pole, 360 to 540 kHz with 2 pF a side
     - 462.0, 404.1, 529.1 kHz (schematic 454.7, 397.7, 520.8)
   * - opamp
     - input pair A B B A with dummies in its own well, mirrors and drivers with end dummies,
       output halves side by side, Miller MIMs over the drivers
     - opamp_dc_gain, at least 80 dB in the stage's loop
     - 92.4, 93.8, 88.2 dB
   * - cmfb
     - each sense pair A B B A in its own well, degenerated mirror A B B A with dummies, its
       resistors side by side, the 15 pF lead MIM as two plates
     - cmfb_cm_error, within 2 mV
     - -0.13 to -0.38, -0.09 to -0.28, -0.20 to -0.74 mV
   * - bias
     - reference and cascode pairs side by side between dummies, PMOS diode between dummies,
       each well as the schematic has it
     - bias_ratio, within 2% for an NMOS on nbias and a PMOS on pbias
     - -0.08 / -0.10, -0.19 / -0.13, +0.02 / -0.08%
   * - vt_replica_core
     - cascode halves point-symmetric about the centre, sense pairs common-centroid in their tail
       wells, the 1:2 mirror with its diode between the copies, the gate ladder's resistors
       interleaved segment by segment
     - replica_vtr_error, within 3 mV
     - +0.54, -1.81, -0.09 mV
   * - vcfr_gen_core
     - averager pairs interleaved and mirrored, tails and mirrors A B B A, the quadratic term's
       pair and double device on one centroid, the probe mirror in a two-dimensional A B B A,
       the divider's five units side by side with dummies
     - gen_core_offset, -36.3 to -21.6 mV
     - -31.97, -34.86, -25.77 mV (schematic -31.89, -34.8, -25.7)

The rows' windows give their reasons in each configuration. The loaded GBW of the drawn op-amp in
the amp testbench falls from 20.0 to 18.8 MHz at tt and from 15.3 to 14.8 MHz at fast_hot. The
drawn CMFB costs the stage's common-mode loop most of its margin loss: in the amp testbench with
all three amplifier blocks drawn, the common-mode margin at fast_hot and vc = 0.8 V is 59.1
degrees against 66.2 on the schematic (60.7 with only the CMFB drawn, 65.3 with only the op-amp),
since the lead MIM's bottom plate puts about 140 fF on the lead node, a pole near 14 MHz with the
87 kOhm lead resistor. The extracted replica core keeps 58.3 degrees of vtr loop margin at fast_hot
(69.9 on the schematic), and its 20 mV step overshoots 23.6% there (14.8% on the schematic). No
row bounds the overshoot.

Removing the estimated wire loads from the schematics, which LVS requires, moved the block
testbenches' margins by at most 0.2 degrees, apart from the op-amp's common-mode margin in the amp
testbench (71.6 to 72.6 degrees). The replica's 20 mV step settles in 5.04 instead of 5.20 us with
2.1 instead of 2.3% overshoot, and the generator's figures hold to 0.4%.

Two effects of the extraction are worth knowing. Magic puts each rppd body's capacitance onto a
floating net of its own (52 fF a filter resistor, about 1.8 pF in the generator), which the
simulation leaves out, and it gives gate poly its field capacitance over the channel as well
(about 8.7 fF for a 10 x 10 um gate), which the device model already counts, so about 1.3 pF of
the replica's 5.45 pF of wiring is counted twice. Both move the figures by under 1%.

The stage on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage first ran with the op-amp, the CMFB, the bias, the output filter and the replica core
extracted (clean-clone ``.ci/run`` on db5350d, with the generator on its schematic). Magic
extracts every finger as a device of its own, and every stage testbench slowed against the run
on 1171941, in wall time a run added up over the run folders:

.. list-table::
   :header-rows: 1

   * - testbench
     - runs
     - 1171941 (s)
     - db5350d (s)
     - longer by
   * - gain
     - 90
     - 3155
     - 4978
     - 58%
   * - offset
     - 90
     - 3467
     - 5722
     - 65%
   * - function
     - 3
     - 2022
     - 3068
     - 52%
   * - pole
     - 5
     - 367
     - 566
     - 54%

Scaled by about 1.55 from the 17200 s of the run on 1171941, the stage's rows would have taken
about 55 minutes on 8 cores and CI about 60, past its 55, so that run was stopped.

The stage now runs those blocks, and the generator core, from the project's own reduction of
Magic's netlist (layout/reduce_extracted.py, written by ``make reduced``):

- the fingers of a transistor, which Magic extracts one by one, are one device with ng fingers
  again, with their widths and junction areas added up, and each takes its schematic name, so
  that the testbenches' probes and alters find it;
- the pieces of a long rppd, which the layout draws as straight pieces joined on Metal1, are one
  resistor again, and each joint's wiring capacitance moves to the two ends in proportion to its
  place along them;
- each rppd body's floating net, which signoff ties to ground through 1 POhm, is eliminated by a
  star-mesh step, which is exact for the nets around it;
- shorted dummies and wiring capacitors under 0.1 fF are left out.

signoff's LVS matches each reduced netlist to its schematic, and each keeps 79 to 99% of Magic's
capacitance (the floating bodies' own capacitance to the substrate leaves, which the kit's rppd
model already carries). The merged resistor leaves out the contact resistance of each joint, about
0.7% of a 1 um wide string. Each block's row on the reduced netlist against Magic's, ``signoff sim``
on the block's configuration with and without ``extracted``, at tt, slow_cold and fast_hot:

.. list-table::
   :header-rows: 1

   * - row
     - Magic's netlist
     - reduced netlist
   * - gen_core_offset
     - -31.97, -34.86, -25.77 mV
     - -31.89, -34.78, -25.70 mV
   * - opamp_dc_gain
     - 92.37, 93.81, 88.16 dB
     - 92.37, 93.81, 88.16 dB
   * - cmfb_cm_error, worst of three common modes
     - -0.38, -0.28, -0.74 mV
     - -0.38, -0.28, -0.74 mV
   * - replica_vtr_error
     - +0.54, -1.81, -0.09 mV
     - +0.59, -1.63, -0.16 mV
   * - bias_ratio, worst
     - the same to 1e-6 %
     -

On the whole stage at tt, nominal (``signoff sim signoff/agave.toml`` on 31 testbenches of the
stage and its blocks with ``--corner tt --samples 0``, on the commit before 18e2ee0 with the same
netlists), every row that runs there is met on the drawn blocks but gen_output_pm, which fails the
margin script as on the schematics. Against the schematics without wire loads (the same command
with ``--schematic`` on seven of the testbenches):

.. list-table::
   :header-rows: 1

   * - figure at tt
     - schematics
     - drawn blocks
   * - gain error, function testbench
     - -0.097, +0.026%
     - -0.097, +0.026%
   * - THD at vc = 0.3 V
     - -84.92 dBc
     - -84.83 dBc
   * - -3 dB frequencies
     - 22.72, 61.24 kHz
     - 22.72, 61.27 kHz
   * - least stop-band rejection
     - 73.1 dB
     - 73.3 dB
   * - loop margins dm, cm (vc = 0.3 V)
     - 92.7, 74.0 deg
     - 89.4, 64.8 deg
   * - generator averager margin, vc = 0.8 V
     - 70.9 deg
     - 64.0 deg
   * - replica vtr and source margins
     - 69.9, 72.9 deg
     - 67.2, 71.1 deg
   * - wake-up
     - 72.7 us
     - 74.5 us

The three corners of every row are in the clean-clone CI run of 18e2ee0 (README and the
datasheet's Layout section). There the stage's rows took 38 minutes on 8 cores and the whole
``.ci/run`` 46 minutes, against 40 minutes for the run on 1171941 with the array alone drawn.
The tt set took 12 minutes on 7 workers. With the reduced netlists the function testbench's first
millisecond at tt took 202 s against 174 s on the schematic blocks, and with the fingers merged
but the resistor pieces kept 240 s against 152 s (doc/failures.rst).
