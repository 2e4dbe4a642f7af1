Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

VCFR threshold above the planned headroom
-----------------------------------------

The unit testbench (``signoff sim signoff/agave.toml unit``, schematic) gives a max-gm threshold
of 0.990 V for a unit with its source at 0.6 V at slow_cold, where the architecture allowed 0.9 V. The
gate of a feedback VCFR must then reach 0.725 + 0.8 + 1.02 = 2.55 V at vdd = 3.0 V, not 2.45 V.
The generator's output follower was sized for 2.55 V, which leaves 0.45 V to vdd.

Unit conductance below the planned range
----------------------------------------

k of a unit (W 2 um, L 10 um) is 28.7 uA/V2 at tt, so a ten-unit string has k_f = 2.87 uA/V2
against the planned 3 to 4 uA/V2. R_F at vc = 0.3 V is 1.24 MOhm at tt. Ten units were kept, so
that the array stays at 100 units and the gain ratio stays 4:1, and set C_F to 5.6 pF (61 um
square) instead of 7 to 9 pF. The pole testbench then reads 21.9 kHz at vc = 0.3 V (tt).

Body-effect factor above the estimate
-------------------------------------

beta at 0.6 V is 0.248 at tt, 0.239 at slow_cold and 0.261 at fast_hot, against the 0.22 estimated from the kit's gamma.
The generator's midpoint gain n was set to 1.25 from these figures.

Thesis chain cannot be biased on one supply
-------------------------------------------

The generator was planned as the chain of the reference thesis (M. Somdunyakanok, "CMOS-Based
Voltage-Controlled Floating Resistance Circuit Independent from the Threshold Voltage", M.Eng.
thesis, KMITL, 2006, section 3.4) in PMOS with bulk at source, behind input followers. A PMOS
attenuator (section 3.3.5) puts its output a(vdd - V_in - abs(V_TP)) below vdd, 0.4 to 0.7 V over
the corners, which is less than the PMOS threshold (0.7 V at tt, 0.82 V at slow_cold). No PMOS
inverter or subtractor after it can then turn on. An NMOS attenuator carries the body-effect
error that the architecture rules out. Simulated alone, the square-law ratio cells also moved their gain
by about 1% over the corners and had 1 to 1.3 mV of second-order error, against 0.3% and 0.5 mV.
The generator was redrawn as a closed loop of PMOS differential pairs (bulk at the common
source): an averager that forces mx to (d + s)/2, a gain stage with two matched rppd dividers for
n = 1.25, a threshold servo on vtr and a follower path that adds vc. Design review row S4 holds
the case.

Generator oscillation
---------------------

The first generator rang in transient although its small-signal response looked clean. The
shunt loops of its followers had 9 to 30 degrees of margin, and the divider current disturbed b.
2.4 pF across each follower's shunt loop, a divider of its own for b and a slower servo fixed it.
The averager had a 2.5 MHz resonance because both of its pairs feed back, which doubles its
gain-bandwidth. A larger compensation capacitor and an 8 uA second stage removed it.

Generator offset
----------------

The first generator had 5.4 mV of offset sigma (gen testbench, tt, 20 samples). Degenerated
mirror loads, longer probe and output strings and larger follower sinks brought it to 1.73 mV,
still above the 1.5 mV limit. Moving the pairs into weak inversion cut the offset but broke the
linearity (errors of 6 to 95 mV), so it was reverted. The rebuild that closed it is under
"Generator offset and the random gain error" below.

Generator plus replica eps above its window
-------------------------------------------

With a gate error of only +2 mV, eps read +14 to +17 mV, because the string's own mobility
degradation lowers the slope that the two-point reading takes. A fixed step of -31 mV in the
generator (1 uA through 33 kOhm of rppd) centres eps at about -10 mV.

Replica
-------

The first replica oscillated with 2.5 pF on vtr, and its operating point did not converge. A
PMOS driver matched to the mirror, a 4 uA ladder and a 7.2 pF Miller capacitor fixed both. With
a 3:1 split of the units the chord read 21 to 28 mV below the max-gm threshold. A 2:1 split at
0.45 and 0.9 V of overdrive and a 9 mV tap on the output bring it within 2 mV.

Op-amp gain at fast_hot
-----------------------

DC gain was 78.4 dB at fast_hot with the vc = 0.8 V loads, because the 1 um output NMOS has a low
output resistance. Lengthening it to 2 um (80u/2u) gives 86 dB or more.

Common-mode feedback
--------------------

The first CMFB fed an NMOS diode mirrored three times into the op-amp loads. Its
common-mode error had 1.9 mV of sigma (about 5.7 mV at three sigma), because the diode sits in the
fast loop and cannot be made large. It was replaced by a high-gain pair amplifier that drives only
a 10 uA trim in each load. That version had 27 degrees of common-mode margin, from the mirror's
pole and no lead. A filtered mirror gate, a lag-lead from cmfb to vss, smaller pairs and rppd for
the lead resistor brought it to 60 to 73 degrees. The pairs then switched fully at the ends of the
swing, so the error reached 5.3 mV at +-0.3 V (fast_hot). Halving their W/L brought it to 1.5 mV.
A drain mismatch between the cmfb node and the mirror diode left -0.68 mV of systematic error at
fast_hot. Wider trims brought it to -0.18 mV.

Op-amp output leakage and recovery
----------------------------------

With amp_off high, an off NMOS at 0 V gate leaked 0.46 nA into an output at fast_hot, and a PMOS
drain junction 1.4 nA. NMOS output switches leave only n+ junctions on the outputs (0.29 pA). The
first shutdown clamped the output-stage gates low, so on release the outputs kicked to 2.3 V and
0.07 V. Diode-connecting the output stage instead parks its drains near 0.8 V and removes the
kick.

Op-amp offset
-------------

The estimated offset sigma was about 1.0 mV, from the 2u/1u trims and the length mismatch of the
1 um input pair. Source degeneration of the trims and L = 2 um for the pair gave 0.73 mV.

Level shifter input inverter
----------------------------

The shifter's vddd inverter had its PMOS bulk at vdd, so with its source at vddd the threshold
rose too far to pull the complement high. At tt the falling edge took 1.83 us and 8.2 uA flowed.
A well of its own at vddd fixed it (3.3 ns, about 1 nA).

Controller inputs seen twice
----------------------------

In the first mux run every route after the first was dropped in mid-frame. The controller's
input bridges had separate low and high thresholds, so each tck edge passed through x, and Icarus
counts 0 to x and x to 1 as two rising edges. The bit counter then ran ahead. One threshold at
half of vddd fixed it.

Operating point of the whole stage
----------------------------------

The replica and generator loops defeat ngspice's gmin and source stepping. Its transient
fallback then ran for its default 10 us, which ends before those loops settle, and the ac
testbenches used that state: vtr sat at 1.876 V instead of 1.448 V and the low pole read 60.7 kHz
instead of 21.9 kHz (pole testbench, tt). The failed stepping also cost up to four minutes a run.
The operating point is now always found by the transient method, run for 300 us. In a few
mismatch samples that transient stopped on its first point with NaN on every node (gain and offset
testbenches, tt sample 22). 1 TOhm from every node to ground (ngspice's rshunt) removed it, and the
samples compared with and without it agreed to five digits. With steps of at most 250 ns, two more
samples then stopped with "timestep too small" (tt sample 27, slow_cold sample 24, both in the gain
and offset testbenches); 200 ns passed them, so the margin was thin. The step is now 100 ns,
ngspice's own default for this method, and all 30 samples at tt, slow_cold and fast_hot converged
in both testbenches, with the same offset figure. Ramping the supplies within the transient was
tried and dropped: with a 5 us ramp the bias current source delivered nothing in the run that
followed, and the stage settled with its bias off.

THD with one R_F a half
-----------------------

With one ten-unit R_F a half, THD at vc = 0.3 V was -49.06 dBc at slow_cold and -49.97 dBc at tt
(thd testbench, schematic, clean-clone run of the first circuit), and -51 dBc with ideal gates.
R_F's channel nears moderate inversion at its drain end with 0.25 V across it, and the same cubic
term made the 1 Vpp gain 0.85% lower than the small-signal gain. R_F was split at fbmid into two
five-unit VCFRs with a generator each (design review R11). On the schematic that run's branch
then read -59.09 dBc at tt, -58.27 dBc at slow_cold and -63.51 dBc at fast_hot, and the gap
between the transient and small-signal gain at vc = 0.3 V fell to 0.35 to 0.37%.

Generator offset and the random gain error
------------------------------------------

After the split, gain_error still read -2.32% at tt and -2.51% at fast_hot (schematic, 30
samples, mean and three sigma), close to the 3% limit. The breakdown (make breakdown, gain
testbench at vc = 0.3 V, 30 samples, mismatch in one group of devices at a time) put 80 to 83% of
the variance in the six generators, 6% in the VCFRs and well under 1% in the replica, op-amp,
CMFB and support blocks. The generator was rebuilt: one averager loop whose feedback is the gain
divider's tap (the gain stage and its offset went away), the threshold servo acting on the
followers' current instead of a level in the signal path, a two-device vc follower and twice the
probe mirror area. Its offset sigma fell from 1.73 mV to 0.81 to 0.89 mV (gen testbench, 20
samples at tt, slow_cold and fast_hot). The centring step was retuned from 33 to 30 kOhm for the
new generator, which puts eps at -11.3, -7.9 and -7.7 mV at tt, slow_cold and fast_hot (eps
testbench).

Generator inner loops
---------------------

In scratch decks of the first generator the inner loops had 46 to 50 degrees at fast_hot. The
rebuilt generator has fewer loops, and its compensation was set on the committed gen_loop
testbench, which opens each loop at a port of vcfr_gen_core with its real gate load. Its worst
margin is 62.0 degrees (averager, fast_hot, vc = 0.8 V).

Replica mismatch and drive
--------------------------

The replica's vtr error had 3.96 mV of sigma (replica testbench, tt, 20 samples), near 12 mV at
three sigma against the generators' +-10 mV window. Its 1:2 mirror, whose ratio error is 9 mV of
vtr for 1%, now has each device as two in series; the drain cascodes and the ladder were made
larger. The sigma fell to 2.81 to 2.91 mV over the three corners (20 samples), and every sample
kept eps inside -20 to 0 mV. A stronger vtr driver carries the six generators' inputs.

Common-mode margin
------------------

stability_cm was 56.6 degrees at fast_hot and vc = 0.8 V (loop testbench, schematic), which left
1.6 degrees for mismatch and extraction. A 15 pF lead capacitor in the CMFB raised it to 63.6
degrees at fast_hot and 69.4 degrees at tt, on the extracted array.

Array layout: metal 2 minimum area
----------------------------------

The first drawing of the array had 15 M2.d errors (signoff run signoff/vcfr_array.toml): the
short M2 stubs from each gate contact to its lane were under the minimum area. The lanes were
stretched to 0.6 um, which cleared them.

Array layout: a rule check that always passed
---------------------------------------------

layout/check_rules.py first ended with sys.exit("message") on a violation. Run inside klayout -zz
that returns 0, so a violation printed its message and still passed. It now prints the message
and exits with 1, and its tests run it on drawn cases that must fail.

Array layout: gate trunks at the edge
-------------------------------------

With the M3 gate trunks of R_in at the array's edges, the extracted g_inp to g_inn coupling was
85 fF and the array's wiring 713 fF in all. Trunks at the median column of the units they feed
gave 21 fF and 574 fF.

Generator testbench at the crossings
------------------------------------

The gen and gen_loop testbenches placed vtr at the unit's V_TN of slow_cold, tt or fast_hot by
the supply. At fast and hot with a 3.0 V supply they took the slow_cold value, 0.31 V too high,
and read a generator offset of -218 mV (make crossings). The value is now picked by the
temperature, which pairs with the process at every corner, and the same crossing reads -25.7 mV.
The op-amp testbenches picked their R_F stand-ins the same way and now follow the temperature
too, with the kit's MIM capacitor for C_F.

Start-up testbench: one copy disturbing the other
-------------------------------------------------

The start-up testbench runs the stage twice, vdd first and vddd first, and both copies took vc
and vcm through the same 1 kOhm. In the clean-clone run of dbb4e39 the vdd-first copy read
83.0 us at slow_cold: it had settled by 40 us, and then its outputs moved together by +17 mV and
-5 mV while the other copy's vdd ramped from 50 to 70 us, because that copy's start-up current
flowed through the shared resistor. Each copy now has its own 1 kOhm to both references, and the
figure is 38.2 us at slow_cold, 20.9 us at fast_hot (``signoff sim signoff/agave.toml startup
--corner slow_cold,tt,fast_hot``, extracted array).

Controller hold repair
----------------------

In the first run of the controller through the stock OpenROAD flow (flow/run.sh), 0.2 ns of clock
uncertainty for both setup and hold with a 0.1 ns hold margin left 0.093 ns of hold slack at the
fast corner after routing. Raising the margin to 0.2 ns cost 64 hold delay cells on 35 flip-flops.
The hold uncertainty was set to 0.1 ns instead, with the setup uncertainty at 0.2 ns and the margin
back at 0.1 ns: 22 delay cells and 0.098 ns of hold slack.

Controller testbench: a procedure that hides a lock fault
---------------------------------------------------------

The tester procedure deselects with 0x80 before it locks with 0x00, so a lock that leaves the
selected route closed passes the procedure. The controller testbench therefore also locks from
every route with 0x00, with other bytes and with reset, and sends all 256 bytes from the
unlocked, locked and armed states. These cases catch the planted logic fault
(tests/faults/lock_keeps_route.patch).

Model testbench: reads with the routes closed from the start
------------------------------------------------------------

The model testbench reads R_F1 and R_F2 through the mux, as the tester does. With amp_off high
and route 3 closed from t = 0, the transient operating point stopped with "timestep too small"
near vcm after three minutes. The operating point is now found with every route open and the
amplifier on, and the tester's sequence then runs in the transient (100 us to settle, a 20 us
window for each read).

Model testbench: the op-amp's unity-gain frequency as omega_t
-------------------------------------------------------------

The loaded unity-gain frequency of the op-amp is 21.1 MHz at tt, but its gain-frequency product
at the stage's pole is 13.07 MHz, because the compensation zero lifts abs(A) f toward crossover. With
the unity-gain figure, the model read 1.66% and 1.81% above the transistors at tt. The testbench
now takes the product where the op-amp's phase passes -90 degrees, and the error is 1.39% and
1.10%.

Model testbench: leakage in the model's response
------------------------------------------------

The model's gain is read by a single-bin DFT of its output in Icarus. A window that was not a
whole number of steps leaked up to 4e-4 into abs(H). A Hann weight brought it to about 1e-5.

Op-amp block testbenches under the transient operating point
------------------------------------------------------------

Once the stage's operating point came from a 100 us transient (optran in signoff/agave.toml), the
op-amp testbenches amp_swing and amp_off stopped at every corner with "timestep too small" in
their DC sweeps, where amp_off's leakage fixture holds the outputs and ibias floats for a moment.
Both solve by ngspice's ordinary iteration, so each now restores ngspice's default (``optran 1 1
1 100n 10u 0``) in its control block, and again after each ``reset``. They then ran at tt,
slow_cold and fast_hot (``signoff sim signoff/agave.toml amp_swing`` and ``amp_off``), with the
cascoded output stage: swing 0.299 to 0.899 V, least gain 82.0 dB (fast_hot), recovery 4.4 to
6.2 us.

Generator output loop: a phase that rises below crossover
---------------------------------------------------------

The margin script now wraps the phase and fails a loop that crosses unity more than once or whose
phase rises by more than 90 degrees below the crossover (design review R19). Under it the row
gen_output_pm fails at four of the six points (``signoff sim signoff/agave.toml gen_loop --corner
tt,slow_cold,fast_hot``, generator schematic with its real gate loads, R_in's generator behind the
stage's gate filter):

.. list-table::
   :header-rows: 1

   * - corner, vc
     - into an R_F half (0.5 pF)
     - into R_in's gate filter
   * - tt, 0.8 V
     - phase rises 110.4 deg below 27.05 MHz
     - phase rises 110.4 deg below 34.99 MHz
   * - slow_cold, 0.3 V
     - phase rises 105.6 deg below 34.59 MHz
     - phase rises 106.0 deg below 42.24 MHz
   * - slow_cold, 0.8 V
     - phase rises 128.9 deg below 28.28 MHz
     - phase rises 132.1 deg below 37.23 MHz
   * - fast_hot, 0.8 V
     - phase rises 98.8 deg below 23.39 MHz
     - phase rises 94.3 deg below 29.88 MHz

At vc = 0.3 V, tt and fast_hot pass (93.7 to 96.6 degrees). The wrapped margin at the first
crossing is 92.9 to 100.2 degrees at the failing points, and the phase stays at least 43.6
degrees from -180 while the loop gain is above unity. The row fails all the same, because the
loop gain runs flat within a few dB of unity from about 2 to 15 MHz and its phase climbs there.

The cause is the compensation capacitor xoc (0.73 pF from xo to g). Besides its Miller action
across the shunt xo6, it couples g straight to xo. Above about 2 MHz this path takes over from the
PMOS string, so the loop gain stops falling and the phase climbs from about -135 to -30 degrees
before the last crossing.

Each attempt below was run on a copy of the generator, with gen_loop and gen at tt, slow_cold
and fast_hot (``signoff sim signoff/agave.toml gen_loop`` and ``gen``, generator schematic, R_in's
generator behind the stage's gate filter):

1. xoc of 1.44, 2.2, 3.0 and 4.5 pF. From 3.0 pF every corner passes (largest rise 87.9 degrees
   at 3.0 pF, 79.9 at 4.5 pF), but xoc also sets the bandwidth from y to g, as gm/C of the PMOS
   string: 1.44 pF already takes the generator's bandwidth into 4 pF from 1.05 to 1.36 MHz down
   to 0.51 to 0.59 MHz, and 4.5 pF to 0.12 to 0.16 MHz, against the 1 MHz of the architecture.
2. A series resistor with xoc. 10 kOhm fails at the same four points; 30 kOhm fails at two (tt
   and slow_cold at vc = 0.8 V, with three crossings) and takes slow_cold at vc = 0.3 V down to
   57.0 degrees. 300 kOhm removes the feed-forward, and the follower then oscillates: 16 dB of
   peaking into 4 pF at tt, and a -893 mV offset at slow_cold, where the generator testbench
   read the oscillation's mean.
3. Compensation to vss in place of the Miller capacitor (0.73, 5 and 10 pF at xo): unstable, since
   g and xo are both high-impedance nodes. The Miller capacitor kept and 1.5 or 3 pF added from
   xo to vss: three crossings at 1.5 pF; at 3 pF 56 degrees at 2.1 MHz with the loop gain back
   up to -3 dB near 10 MHz.
4. Faster strings at the same area (probe and output strings as two devices of W 24 um, L 10 um,
   four times the current, with xc4 at 24 uA, xo7 at 35 uA and 3.1 kOhm under the mirrors). With
   0.73 pF the notch deepens to 0.1 dB at 5 MHz and the loop crosses unity three times at every
   corner; with 2.9 pF it still fails at five of six points, the bandwidth falls to 0.72 to 0.82
   MHz, the averager's margin to 36 degrees, and the offset moves to +66.6 mV at fast_hot, where
   the probe's drain rises past the PMOS threshold.
5. xoc from g to so5, the source of the probe-current mirror xo5, so that its current reaches xo
   through xo5 as through a cascode, with no voltage path from g to xo (2.9 pF): the follower
   oscillates at every corner, and the transient operating point fails.

The loop gain is the sum of the string's path, which lags by up to 180 degrees near 5 MHz through
the string's internal nodes, and xoc's path, which is flat above gm/C. Any xoc small enough for
1 MHz of bandwidth meets the string's lag where the two paths are equal. The loop's closed
response is well behaved at the shipped size (the figures above, and 0.01 to 1.9 dB of peaking
from d to g into 0.5 and 4 pF in the generator testbench), but by the margin script's rules the row fails. It stays
open in signoff/pending with this figure, for the generator's final form (the THD stretch step),
where a follower whose string is not inside the loop, or a second stage in place of the string,
can be weighed.

Stop band: a floor 38 dB under the passband and an excess over one pole
-----------------------------------------------------------------------

On the extracted array the differential response stopped falling near 3 MHz and lay only 38.2 dB
under the passband from 10 to 90 MHz (slow_cold and fast_hot, vc = 0.8 V). Between 0.2 and
1 MHz it stood up to 7.4 dB above the one-pole line through its -3 dB point (fast_hot,
vc = 0.3 V). No row looked past the -3 dB point. Copies of the stage with parts replaced showed
the causes (doc/measurements.rst, Stop band):

- R_in's generator follows the input with a lag of 36 to 152 degrees between 0.3 and 1 MHz, and
  R_in's channel couples its gate to the summing node, so the lag adds conductance to R_in. With
  R_in's gates driven ideally the excess fell from 6.25 to 2.01 dB at tt, vc = 0.3 V.
- The generator's own input capacitance from inp to sump, and R_in's gate, which still carries
  9 to 19% of the input above 10 MHz, pass the input to sump, and C_F carries it to the output
  against the 2 pF load.

Each R_in gate is now driven through 260 kOhm and held by 5 pF, and a passive filter with one pole
at 0.45 MHz lies between the op-amp's outputs and the pins. The pole testbench now reads the least
rejection and the excess as rows: 69.3 dB and 0.68 dB at worst (fast_hot, ``signoff sim
signoff/agave.toml pole --corner tt,slow_cold,fast_hot --samples 0 -j 2``, extracted array).

Mux testbench: R_F2's in-circuit voltage on a node that moved
-------------------------------------------------------------

With the filter in place, the mux testbench still took R_F2's in-circuit voltage against the pins.
Its first run read the op-amp's output node by the name it has inside agave_core, which the top
level joins to a net of its own, so ngspice found no such vector and every read of R_F2 failed
(``signoff sim signoff/agave.toml mux``; signoff voided the runs). The testbench now reads
v(xdut.amp_outp) and v(xdut.amp_outn), the top level's nets.

Output filter: a large capacitor slows the Kelvin reads
-------------------------------------------------------

The output filter was first 35 kOhm and 8 pF a side. While a VCFR is read, amp_off floats the
op-amp's outputs, and the filter's 10 pF (with the 2 pF load) joined C_F on that node. The node
then settles through R_F1 and R_F2 in series, about 1.8 MOhm at fast_hot with vc = 0.3 V, and
100 us after each step of the force current left about 1% of the step. The mux testbench read
R_F1 1.72% low at fast_hot, vc = 0.3 V, against at most 0.65% before (``signoff sim
signoff/agave.toml mux --corner fast_hot --at vc=0.3``, extracted array), and the model
testbench's eps moved from -7.3 to -3.6 mV. The filter is now 88 kOhm and 2 pF, the same pole with
the 2 pF load, and the same run reads -0.57% to +0.65%.

Replica source loop
-------------------

The replica's source loop, opened at n1s with vtr held, had a resonance near 9.8 kHz whose phase
rose by 175 degrees at tt with slow passives (replica_loop, make crossings), and its margin read
435 degrees. Opened with the vtr loop closed, as it runs, its phase rose from 0 to 255 degrees
below crossover at tt and at tt with slow passives. The source loop's 1.2 pF Miller capacitor from
rep_s to n1s closed a positive loop through the sense pair that the probe at xs7's gate does not
open, and rep_s, the units' common source, has almost no conductance of its own while the vtr loop
holds the units' current. 150 kOhm on rep_s alone left the rise at 252 degrees. The capacitor now
goes from n1s to vss (2 pF with 150 kOhm), 150 kOhm from rep_s to vss carries part of the units'
current, and the sense pairs are degenerated by 100 kOhm each, with 75 kOhm under the mirror to
keep the offset down. Both loops now hold at least 60.9 degrees, each opened with the other
closed (signoff sim benches/crossings.toml replica_loop, tt, slow_cold, fast_hot and the six
crossings, schematic).

The replica's start-up bleeds (50 nA on pa mirrored 1:2 against two 50 nA sinks on err) cancelled,
so with err high and every unit off nothing restored it. A start-up pull replaced them: with the
units off a 50 nA sink holds su low and 1 uA is drawn from err, and a tenth of the lower pair's
current lifts su to vdd once the units conduct, after which the pull carries no current.

Replica testbench: settling taken from the supply ramp
------------------------------------------------------

The replica testbench printed as settle_us the last time vtr - vcm left 1 mV of its settled value
after the supply ramp, so it timed the start-up, not the 20 mV step of vcm at 300 us that it was
named for. settle_us now runs from the step until vtr stays within 2% of its own step, and
startup_us keeps the start-up figure. On the replica before its rebuild the step took 6.8, 8.4
and 8.1 us at tt, slow_cold and fast_hot, where the old figure read 22.7, 22.9 and 21.7 us
(signoff sim signoff/agave.toml replica --corner tt,slow_cold,fast_hot, schematic).

Stage cycling on a slow supply ramp
-----------------------------------

With a 5 ms ramp of vdd and of the bench source's supply, and a bench source that loses its
compliance below about 0.2 V, the outputs cycled between 0 and 1 V at 10 to 40 kHz while vdd
passed 1.56 to 1.9 V at slow_cold, with cmfb swinging between 0 and 1.2 V. With the rebuilt
replica they cycled at tt too, between 1.0 and 1.5 V, and that run stopped with 'timestep too
small' at 1.55 V (the testbench of supply_ramp before the supply hold, extracted array). The loop
that cycles is the common-mode loop through the op-amp's input pair. At low vdd the pair's tail
has no headroom with its gates near vcm. A rise of the outputs lifts the summing nodes through
C_F and the VCFRs, which starves the tail. The first stage's fixed NMOS loads then pull its
outputs down, the output stage turns off and the outputs rise further, a positive loop. The CMFB
ramps its 15 pF lead capacitor until it pulls the outputs back to 0 V, the summing nodes fall,
the pair conducts again and the cycle repeats. The supply hold (cells/supply_hold.spice) now
keeps amp_off high until vdd passes about 2.15 V at tt (2.43 V at slow_cold, 1.76 V at fast_hot)
and asserts it again 0.3 V lower. While it holds, the outputs follow the inputs through R_F and
R_in. The hold first had only wire loads on its nodes, and the 5 ms ramp at tt stopped with
'timestep too small' at its trip. 40 fF of MIM on the sense node fixed that.

Supply event testbenches: NaN from the bench source's knee
----------------------------------------------------------

The bench's compliance source (10 uA times tanh of the voltage across it over 0.1 V, with max()
holding that voltage at zero or above) stopped 2 of 10 supply ramps at tt and 1 of 10 at
slow_cold with 'timestep too small', each at the supply hold's release, and the dip testbench's
transient operating point at tt, nominal and on 4 of 10 samples (``signoff sim
signoff/agave.toml supply_ramp supply_dip --corner tt,slow_cold,fast_hot --samples 10``,
extracted array). ngspice named vc, but every node of the stage read NaN when it stopped. The
same dip ran through with an ideal 10 uA source, and with the same tanh without max(), and gave
the same figures (2.32 us, and 21.8 us for vtr, at tt). A 0.3 pF capacitor on the hold's sense
node (in place of 40 fF), which slows its snap, still failed one of four ramps, and so did 24 fF
on the hold's two other loop nodes, and a soft close of the op-amp's output switches (a weak
inverter into 1 pF on their gates). The knee is now a softplus, 10 uA times
tanh(0.2 ln(1 + exp(V/20 mV))), which keeps the source's compliance (9.6 uA at 0.2 V, 1.4 uA at
0 V) with smooth derivatives, in benches/bench_source.spice, which the supply-event fixture and
the start-up testbench share.

That cured the dip, but one of four ramps at tt still stopped at the release, where the voltage
across the source is over 1 V. The cause there was the release itself: the hold's output dropped
amp_off within nanoseconds, and the op-amp's parking devices and output switches let go of the
outputs at once. amp_off now falls through a weak pull-down (W 0.5 um, L 10 um) into 1 pF, over
about 2 us, and rises as fast as before. Samples 1 to 4 at tt, three of which had failed under one
variant or another, then ran through (``signoff sim signoff/agave.toml supply_ramp --corner tt --samples 4``,
extracted array), with release steps of 23 to 113 mV and settling within 1.9 to 2.7 us of the
release. With every sample at the three corners, though, 4 of 27 ramps still stopped at the
release (tt, sample 10; slow_cold, samples 2 and 9; fast_hot, sample 2), with ngspice naming vc,
cmfb or the CMFB's filtered node. The op-amp now also closes its output switches over about 2 us
(a weak inverter into 1 pF on their gates), and its park lets go only once the switches are
closed (the park devices follow the switches' gate through one more inverter, not amp_off). With
both, the failing samples at slow_cold and fast_hot ran through (``signoff sim
signoff/agave.toml supply_ramp --corner slow_cold,fast_hot --samples 2``), and the op-amp
block's release from amp_off takes 4.8 to 6.6 us instead of 4.4 to 6.2 us (amp_off testbench at
the three corners). The supply-event runs with every sample are in doc/measurements.rst.

Detector at a quarter of its current
------------------------------------

The first cut of the low-current detector kept the PMOS string as its load, lengthened to twelve
units of W 0.3 um (0.25 uA at tt), and a sense device four times longer. Two faults showed in the
detect testbench at the lock's corners. The trip points spread over 0.27 V (0.98 V rising at
slow_cold, 0.71 V falling at fast_hot), because the long sense device ran in weak inversion,
where its threshold's fall with temperature is not offset by mobility. And the runs at tt stopped
with 'timestep too small' on the string's top node as vddd stepped, with 2 or 5 fF on each of
its eleven inner nodes. The load is now rhigh, four segments of about 3.5 MOhm, whose current
rises hot by its -2300 ppm/K, and the sense device is five short devices in series. The trip
points lie within 0.776 to 0.848 V and every run completes.

NMOS opener starved the bias at slow_cold
-----------------------------------------

The first ibias opener was an NMOS cascode with its gate on vdd above an NMOS switch driven by
run. At slow_cold the bias stack (feed) sits at 1.81 V, so the cascode's source stood at 1.92 V
and, with its threshold raised by that source level, it left only 14 mV across the bench's source
(ibias at 2.986 V with the source's supply at 3.0 V). The bias ran far below 10 uA: the replica's
ladder carried 0.96 uA instead of 4 uA, and vtr read 1.177 V against 1.589 V on e5acb0f. Within 100 us of the transient operating point vtr fell to 1.066 V and every generator's
threshold servo went to its rail (k from 2.43 V to 0.012 V), and the outputs were still moving
after 1 ms (12.7 mV). These figures are from copies of the wake_up testbench's deck with pd low
(``signoff sim signoff/agave.toml wake_up --corner slow_cold``, run folder, extracted array),
and the wake_up testbench itself printed a failing 10000 us at slow_cold. At tt the same
opener delayed the start-up testbench's settling from 25.0 us to 31.3 us, because the bias
waited for vdd to pass feed plus the cascode's threshold.

The opener is now two PMOS in series, each in its own well. Both gates sit at vss while running,
so the pin conducts as soon as it passes a threshold. In standby the upper gate goes to vdd and
the lower one to vddd, which holds the middle node near vddd plus a PMOS threshold and shares the
pin's voltage between the two. The gain testbench at slow_cold then reads -0.0822%, as on e5acb0f
(``signoff sim signoff/agave.toml gain --corner slow_cold --samples 0``).

Bias clamped by a vddd well after vddd was lost
-----------------------------------------------

The bias's mirror node was first held at vddd in standby by a PMOS from vddd in a vddd well. When
vddd fell to 0 V with pd high, the stage left standby as it should, but the PMOS's drain junction
to its well then clamped the mirror node, the PMOS reference stopped, and both outputs stayed near
14 mV (vddd_loss testbench at all three corners on 9987d64). That run's recovery figure still read
190 us, because the testbench took the end of its first polarity as settled. It now fails a run
whose common mode never reaches 0.6 V, and so does the wake_up testbench. An NMOS with its gate on
standby now passes vddd to the node, and its junctions stay reverse biased without vddd.

Vddd loss stopped at slow_cold in 0.5 us steps
----------------------------------------------

With 0.5 us steps the vddd_loss testbench (aad9b0b) stopped at slow_cold with 'timestep too small' at
24.8 us, 14 us after vddd was lost, with ngspice naming vc. In 0.2 us steps, as the supply dip
testbench runs, it runs through at every corner.

Unit testbench refused by signoff
---------------------------------

``signoff sim signoff/agave.toml unit`` stopped with SIGNOFF ERROR before any run, because the deck
never used {vdd}, which every corner sets. The unit needs no supply. The testbench now gives vdd a
source on a node of its own, with a comment that says why.

Quadratic term sized to the threshold alone
-------------------------------------------

A term of -beta2 (M - vcm)^2 with beta2 from the threshold's bend (0.0425 /V at slow_cold) took THD
from -58.0 to -63.5 dBc at slow_cold, and twice that beta2 gave -82.3 dBc (thd testbench with an
ideal term, extracted array; Block measurements, "Quadratic term in the generator"). Half of the
HD3 comes from the channel's cubic in V_DS, which has the same shape in R_F2. The term is sized for
the least HD3 (0.085 to 0.091 /V over the corners) instead. The first sizing (W 1.4 um) gave 1.45
times that at slow_cold and 0.71 times at fast_hot (gen testbench), since K follows the mobility of
holes. At W 1.3 um the two errors are about equal and opposite, 1.36 and 0.67 times.

Filter resistors long by their bends
------------------------------------

The output filter's rppd, folded into eight stripes with the PCell's l set to the whole 338 um,
extracted at 357.6 um, because the extraction counts each bend as 2 w plus the poly space. LVS
failed on length. The PCell now gets one stripe, (338 - 7 x 2.8)/8 = 39.8 um. The extracted
netlist then simulates with the kit's bend model, so its pole sits 1.6% above the schematic's.

Thick-gate oxide notches beside the op-amp's PMOS rows
------------------------------------------------------

The pmosHV PCell draws its ThickGateOx 0.62 um around the device, past the 0.6 um row rectangle,
and left 0.76 um notches that TGO.e flagged nine times. The row rectangle now reaches 0.8 um.

Tie rows drawn twice
--------------------

Tie rows of the op-amp were drawn again where they met the ring, so two contact grids overlapped
(112 Cnt.b). Each tie row is now drawn once across the ring.

MIM capacitors above the kit's largest
--------------------------------------

The CMFB's 15 pF lead capacitor (100 x 100 um) and the replica's 14 pF Miller capacitor (98 x 98 um)
each broke MIM.g, which allows 5625 um2 a device. Each is now two plates in parallel, 70.71 um
square in the CMFB and 49 x 98 um in the replica, and LVS merges them into the schematic's one
device.

Layout off the 5 nm grid
------------------------

Resistor stripes of 48.425 um in the CMFB, and rows placed from unrounded segment lengths (424.6/9)
in the replica, put contacts and every layer above them off the grid (9,264 and 62,788 markers).
Stripes are now rounded to 10 nm, the last segment of a string takes the remainder, and rows and
buses are placed on 5 nm.

Short bus and split tie in the replica
--------------------------------------

A Metal3 bus with one pin was 0.29 um long (M3.d, four markers), and a ladder dummy's tie strip
sat 0.17 um from its own contact head (M1.b). Such buses are stretched to 0.6 um, and the strip and
the head are joined.

Bent resistors of the generator off in LVS
------------------------------------------

LVS of the generator core first failed on six bent rppd, for example xr1 at L 400.26 um in the
layout against 385 um in the schematic. The kit's model counts a bend as 2w/1.85 + 0.18 um of
length and the LVS comparison as 2w + 0.18 um, which differ by 13% at w = 8 um, so no bent length
satisfies both. Each long resistor is now a series of straight pieces joined on Metal1, and both
see the schematic's length. The slow_cold offset moved from -34.47 to -34.86 mV (schematic
-34.8 mV).

Averager margin lost to the generator's wiring
----------------------------------------------

The first drawn generator core kept 58.9 degrees of averager margin at tt, vc = 0.8 V, against
70.9 on the schematic (gen_loop on the extracted core, outside CI). Lumped loads added to the
schematic put 7.4 degrees of the loss on n1a (313 fF, mostly the Miller capacitor's bottom plate
over signal lanes) and 2.9 on y. The Miller, divider and output capacitors now lie over the
resistor bodies, the averager's NMOS row sits next to its PMOS row, and the lanes over the units
are 1 um apart. n1a fell to 127 fF and xo from 626 to 296 fF, and the margin came back to 64.5
degrees at tt and 56.1 at fast_hot. In the clean-clone CI run of 18e2ee0, with the core extracted
in the stage's gen_loop testbench, the least averager margin is 55.7 degrees (fast_hot, vc =
0.8 V) against its row's 55, and 60.7 at slow_cold.

Extracted generator too slow for the stage
------------------------------------------

Magic extracts every finger of the generator core as a device of its own (427 transistors against
the schematic's 104) with about 2,500 capacitors. The gen testbench went from 8 s to about 2
minutes, and one gen_loop run from about 25 s to 15 to 40 minutes. Six such cores in every stage
testbench would pass CI's limit.

The stage now runs the drawn blocks from the project's own extraction of their layouts
(layout/reduce_extracted.py, make reduced). Merging the fingers alone and eliminating the
floating resistor bodies still left the whole-stage transient 58% slower than on the schematics
(function testbench, tt, first 1 ms: 240 s against 152 s). The generator's long rppd are drawn as
48 um pieces joined on Metal1, about 130 resistors and their joints a core. Merged into one
resistor each as well, the same run took 202 s against 174 s in a second pair of runs, and the
gen testbench's offset moved by under 0.1 mV from Magic's netlist. The clean-clone CI run of
18e2ee0, with every drawn block extracted, took 46 minutes, of which the stage's rows took 38.

Standby fault lost on the extracted bias
----------------------------------------

With the bias block extracted in the stage (clean-clone CI on b5c34ed), every row was met, but the
planted fault opener_on went uncaught. It patches the bias schematic, while the stage simulated
the netlist extracted from the unchanged layout, so the opener was never left on, and the
testbench's probe of the opener's middle node found no net of that name. The stage runs the bias
schematic again until the fault is a patch to the layout script.

Generator layout not the same from run to run
---------------------------------------------

Two drawings of the generator core from one script differed on Metal1 to Metal3 and the vias,
and its extracted capacitance moved from 8.73 to 8.76 pF. The script wired its nets in order of
their pin count, and nets with equal counts came in Python's set order, which changes with the
hash seed of each run. Nets with equal counts now go in name order, and seven blocks drawn under
two hash seeds are identical.

KLU slower on the stage's transients
------------------------------------

ngspice's KLU solver found the gain testbench's operating point faster than Sparse 1.3 (42 s
against 63 s with the generator cores extracted). On the whole tt set it failed: the function
testbench had not finished after 30 minutes (1 ms took over 5 minutes against 152 s), the mux
testbench at vc = 0.8 V lost its transient operating point at the bias block's split node, and
vddd_loss stopped with 'timestep too small', all three of which run through with Sparse 1.3. KLU
also runs no .noise. The stage stays on Sparse 1.3.

One mismatch sample lost its operating point
--------------------------------------------

In the clean-clone CI run of 1ab62c8, with the op-amp, CMFB, replica and generator cores and the
bias from their schematics, slow_cold mismatch sample 3 of the gain and offset testbenches stopped
in ngspice's transient operating point with 'timestep too small', so both rows had no value and
CI failed. The same sample ran through on b5c34ed (bias extracted) and on 18e2ee0 (every drawn
block extracted), so the operating point search depends on small changes of the netlist. No
change was made for it; a sample that stops again is to be run from its folder with a smaller
optran step first.

Two fault builds drawing at once
--------------------------------

In the clean-clone CI run of 873a6ea the planted fault gen_slip went uncaught because its build
failed: the kit's PCell library, loaded by every KLayout run, writes each preprocessed module to a
fixed name in the temporary folder and deletes it after import, and the builds of gen_slip and
opener_on, both ``make reduced``, drew their blocks at the same moment in two copies of the
project. The run of 18e2ee0 with the same faults had not met the collision. Every KLayout run of
the Makefile now has a temporary folder of its own copy (build/tmp).

