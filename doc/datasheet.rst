AGAVE datasheet
===============

AGAVE is a fully differential, inverting anti-alias gain stage for IHP SG13G2. Its gain is 4 and
its one pole is tuned by a control voltage vc from 0.3 to 0.8 V, which moves the -3 dB frequency
from about 22 to 61 kHz at typical and 27 C. The gain does not move with vc, because it is the
ratio of two voltage-tuned floating resistors (VCFRs) of the same kind.

Each VCFR is a string of triode sg13_hv_nmos units (W 2 um, L 10 um, bulk at vss). A generator of
its own holds the string's gate at (V_D + V_S)/2 + vc + V_TN, with V_TN from one shared threshold
replica, so the string's conductance is k (vc + eps). Here k is set by the unit count and eps is
the small residual error of the generator and the replica. The input resistor R_in is four
parallel strings of ten units. The feedback resistor R_F is one string of ten units split into two
VCFRs of five, R_F1 from the summing node to fbmid and R_F2 from fbmid to the output, so that each
sees half of the feedback swing. A 5.6 pF cap_cmim capacitor C_F lies across R_F, and a passive
RC filter outside the loop lies between the op-amp's outputs and the pins. A key-protected
controller routes each VCFR, or the outputs, to Kelvin test pins, so that a tester can read k and
eps of every VCFR and the offset of the part, and then set vc for the pole it wants.

Block diagram
-------------

::

                            C_F (cap_cmim, 5.6 pF)
                    +-----------||-------------+
                    |                          |  amp_outp   out_filter
  inp --100R--+--[R_in]--+--[R_F1]--+--[R_F2]--+-----+-----[88k]---+--- outp (2 pF)
              |    ^     |    ^   fbmid   ^          |              |
              |  gen_in  |  gen_f1       gen_f2      |            2 pF
              | (RC 260k |                           |     vc   vcm   ibias
              |   5 pF)  |                           |      |    |      |
              |         (-) op-amp (+)               |  +---------------------+
              |        sump   + cmfb                 |  | bias -> nbias pbias |
              |                                      |  | vt_replica -> vtr   |
  inn -- mirror image of the half above -------- amp_outn -- out_filter -- outn

  tck tcs_n tdi rst_n -> agave_ctrl (RTL, vddd) -> level_shift x8 (vdd_ok from vddd_detect)
      -> route1..7 -> test_mux -> tfh tfl tsh tsl
      -> amp_off, held high by supply_hold while vdd is too low -> op-amp
  pd -> ninth level_shift -> standby -> bias, generators, replica, supply_hold, op-amp

The six VCFRs and the replica's four units are one common-centroid array of the kit's
sg13_hv_nmos cells, drawn by layout/vcfr_array.py:

.. image:: ../layout/vcfr_array.png
   :alt: VCFR array layout

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - type
     - function
   * - vdd, vss
     - supply
     - analog supply, 3.0 to 3.6 V, and ground
   * - vddd
     - supply
     - controller supply, 1.08 to 1.32 V
   * - inp, inn
     - input
     - signal inputs, biased at vcm, driven from 100 Ohm per side
   * - outp, outn
     - output
     - outputs at a 0.6 V common mode, 1 Vpp differential into 2 pF per side, through the
       output filter (88 kOhm and 2 pF per side, one pole at 0.45 MHz with the 2 pF load)
   * - vc
     - input
     - control voltage, 0.3 to 0.8 V
   * - vcm
     - input
     - 0.6 V common-mode reference
   * - ibias
     - input
     - 10 uA sunk into the stage
   * - tfh, tfl
     - analog
     - Kelvin force pins of the test mux
   * - tsh, tsl
     - analog
     - Kelvin sense pins of the test mux
   * - tck, tcs_n, tdi
     - input
     - controller clock, frame select (low active) and data, vddd levels
   * - rst_n
     - input
     - controller reset, low active, held low by the chip's power-on reset until vddd is valid
   * - tdo
     - output
     - controller status, vddd levels
   * - pd
     - input
     - standby, high active, vddd levels; low, or vddd invalid, and the stage runs (Standby)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - vdd
     - 3.0 to 3.6 V
   * - vddd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 125 C
   * - vc
     - 0.3 to 0.8 V
   * - vcm, and the input common mode
     - 0.6 V
   * - ibias
     - 10 uA
   * - source impedance
     - 100 Ohm per side
   * - load
     - 2 pF per output

Below 3.0 V, start-up and supply events
---------------------------------------

The stage is specified from 3.0 V. Below that a supply hold (cells/supply_hold.spice, a
divider of rhigh from a PMOS diode to vss, with hysteresis) keeps amp_off high, whatever the
controller asks, until vdd can carry the op-amp's input pair with its gates at vcm. While it
holds, the op-amp's outputs are released as during a Kelvin read, and the outputs follow the
inputs through R_F and R_in, so they sit near the input common mode. amp_off then falls over
about 2 us, and the amplifier takes the outputs. Without the hold the common-mode loop cycled
between 0 and 1 V at 10 to 40 kHz on a slow ramp while vdd passed 1.56 to 1.9 V (doc/failures.rst,
Stage cycling on a slow supply ramp).

From the hold testbench (``signoff sim signoff/agave.toml hold --corner tt,slow_cold,fast_hot``,
schematic), vdd rising and falling slowly:

.. list-table::
   :header-rows: 1

   * - corner
     - releases at
     - holds again at
     - supply current of the hold
   * - tt
     - 2.15 V
     - 1.83 V
     - 0.47 uA
   * - slow_cold
     - 2.43 V
     - 2.09 V
     - 0.28 uA
   * - fast_hot
     - 1.76 V
     - 1.45 V
     - 0.87 uA

Over the six crossings of process, supply and passives of doc/crossings.rst it releases between
1.59 and 2.54 V, always below 3.0 V. Between the release and 3.0 V the stage runs, with no
figure specified.

``make supply-events`` on dcf9404 runs three events on the whole stage, each with 10 fixed-seed
mismatch samples at the lock's three corners (transistors, extracted array), with a bench current source
on ibias that loses its compliance below about 0.2 V across it: a 5 ms ramp of vdd and of the
bench source's supply together (supply_ramp), a dip of vdd to 1.0 V for 20 us (supply_dip, also a
CI row at every corner, nominal, at most 100 us) and ibias arriving 100 us after vdd (late_bias).
Each figure is the range over the samples that ran:

.. list-table::
   :header-rows: 1

   * - event, figure
     - tt
     - slow_cold
     - fast_hot
   * - ramp: outputs within 50 mV of 0.6 V from
     - 1.32 V
     - 1.51 V
     - 1.25 V
   * - ramp: hold releases at
     - 2.13 to 2.15 V
     - 2.41 to 2.43 V
     - 1.73 to 1.76 V
   * - ramp: outputs within 5 mV of settled, after the release
     - 2.8 to 3.9 us
     - 1.6 to 4.0 us
     - 4.3 to 4.7 us
   * - ramp: samples run through
     - 10 of 10
     - 9 of 10
     - 9 of 10
   * - dip: outputs back within 5 mV, from the end of the dip
     - 3.2 to 3.4 us
     - 3.7 to 3.9 us
     - 3.0 to 3.2 us
   * - dip: vtr back within 1 mV
     - 17 to 23 us
     - 12 to 15 us
     - 29 to 31 us
   * - late bias: outputs within 5 mV of settled, from the bias's arrival
     - 25 to 28 us
     - 28 to 31 us
     - 20 to 20.5 us
   * - late bias: vtr within 1 mV of settled
     - 48 to 55 us
     - 42 to 55 us
     - 52 to 55 us

Two ramps, slow_cold sample 10 and fast_hot sample 7, stopped in ngspice with 'timestep too
small' at the hold's release. The slow_cold one runs through from the same run folder with a
0.2 us step, or with the trapezoidal method, and settles 2.1 us after the release; the testbench
keeps its 0.5 us step, and the two stay open in signoff/pending. During the ramp, before the
release, the outputs pass through the inputs' common mode with no loop driving them; the release
step, the largest deviation from the settled outputs after the release, is 25 to 266 mV.

Standby
-------

With pd high (vddd levels) the stage is in standby. The bias block opens the ibias pin, so the
current source that feeds it sees a high impedance, pulls nbias to vss and pbias to vdd, and so
turns every mirror of the stage off. The op-amp's outputs are released as during a Kelvin read,
every VCFR gate is pulled to vss, and each loop node of the generators and the replica (servo and
compensation capacitors, vtr, the generator outputs) is switched to a rail that draws no current,
so that wake-up starts from the same state however long the stage slept. In standby the inputs
see the off R_in strings and the outputs are high-impedance: their level is not defined.

pd passes through a ninth level shifter, which holds it low while vddd_detect finds vddd
invalid: if vddd collapses during standby the stage runs again. The controller, the level shifters
and the test mux keep their supplies in standby, so routes can still be set, but no testbench
closes a route in standby, and a VCFR read there would find it off. vddd_detect stays on in
standby, since its vdd_ok keeps pd valid, and draws most of the standby current.

From the clean-clone CI run of 18e2ee0 (transistors, every drawn block extracted, nominal; rows
standby_current, standby_current_fast_hot, wake_up, wake_up_samples, vddd_loss_gain and
vddd_loss_recovery). The slow_cold standby current and the detector's share come from ``signoff
sim signoff/agave.toml standby --corner tt,slow_cold,fast_hot`` on e70daa2 (schematic blocks,
before the quadratic term, which is off in standby); it read 0.243 uA at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - standby current, vdd, vddd and ibias
     - at most 1 uA at tt
     - 0.242 uA
     - 0.154 uA (e70daa2)
     - 0.495 uA
   * - of which vddd_detect
     -
     - 0.228 uA (e70daa2)
     - 0.143 uA (e70daa2)
     - 0.413 uA (e70daa2)
   * - wake-up, pd falling to settled outputs and gain
     - at most 200 us
     - 74.5 us (73.6 to 74.8 us over 10 mismatch samples)
     - 74.2 us
     - 81.6 us
   * - vddd lost in standby: outputs settled after
     - at most 100 us
     - 76.1 us
     - 76.7 us
     - 83.0 us
   * - vddd lost in standby: gain error from 4 at DC after
     - within 3%
     - +0.01%
     - +0.17%
     - -0.19%

The standby current is the sum of the currents into vdd, vddd and ibias, taken from a transient
with pd high (benches/standby.sp). Wake-up is counted from pd falling, with 125 mV of DC
differential input, until the output common mode is within 5 mV of 0.6 V, each output within 1 mV
of its own settled value and the gain within 1% of its own (benches/wake_up.sp). After 100 us,
1 ms and 10 ms of standby the wake-up takes 72.62, 72.90 and 72.85 us at tt, with the same settled
outputs to 10 uV (``make standby-length`` on 1171941; doc/measurements.rst, Standby). The vddd
loss testbench (benches/vddd_loss.sp) starts in standby and lets vddd, and pd with it, fall to
0 V; the gain is read at DC with the input reversed, so that the offset drops out.

The device that opens ibias is a stack of two PMOS in wells of their own, and at 3.6 V each holds at
most 2.33 V from drain to source (slow_cold), inside the kit's 3.3 V maximum. In standby the
parked nodes put the whole supply across further devices that are off (Devices past the kit's
model flags).

Electrical characteristics
--------------------------

Every figure below comes from the transistors, with every drawn block extracted from its layout
(capacitance only) and the test mux, level shifters, detector and supply hold as schematics, and
with the kit's models. They are from the clean-clone CI run of 18e2ee0 (2026-12-25), which ran
``signoff run signoff/agave.toml`` at the
three corners of the lock (tt at 3.3 V and 27 C, slow_cold at ss, 3.0 V and -40 C with slow
passives, fast_hot at ff, 3.6 V and 125 C with fast passives), with 30 fixed-seed mismatch samples
a corner where a row asks for them. Mismatch figures give the mean plus and minus three sigma. The
limits of the rows above the project rows are the specification's; the project rows are the
project's own (signoff/agave.toml). Unless stated, vc is 0.3 V.

Every testbench finds its operating point with ngspice's transient method (optran, 100 us). A
plain .op, with gmin and source stepping, can converge to a second solution in which every VCFR
is off. The stage leaves that state in transient, so a DC or AC analysis of the stage starts
from optran or from a nodeset of the running state.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 38

   * - parameter
     - limit
     - tt
     - worst corner
   * - gain error from 4 in transient at 1 kHz, whole circuit with the controller, vc = 0.3 and 0.8 V
     - within 3%
     - -0.10%, +0.03%
     - -0.32% (fast_hot)
   * - gain error from 4 at 1 kHz, mean and 3 sigma of 30 samples
     - within 3% (stretch 1.5%)
     - -0.84% to +0.98%
     - +0.99% (slow_cold)
   * - THD at 1 kHz, 1 Vpp differential output
     - at most -50 dBc (stretch -60 dBc)
     - -84.8 dBc
     - -66.9 dBc (slow_cold, vc = 0.3 V); -75.4 dBc at worst over 10 mismatch samples at tt
       (thd_mismatch); without the quadratic term -58.4 dBc at tt and -58.0 dBc at slow_cold
       (1171941, schematic blocks)
   * - input-referred offset, mean and 3 sigma of 30 samples
     - within 6 mV
     - -2.38 to +2.25 mV
     - -2.51 mV (fast_hot)
   * - -3 dB frequency at vc = 0.3 V
     - at most 25 kHz at tt
     - 22.72 kHz
     - 17.07 kHz (fast_hot) to 28.00 kHz (slow_cold)
   * - -3 dB frequency at vc = 0.8 V
     - at least 50 kHz at tt
     - 61.27 kHz
     - 46.32 kHz (fast_hot) to 73.33 kHz (slow_cold)
   * - ratio of the two -3 dB frequencies
     - at least 2.4
     - 2.70
     - 2.62 (slow_cold)
   * - resistance read through the mux against its in-circuit value, all six VCFRs, vc = 0.3 and 0.8 V
     - within 2%
     - -0.55% to +0.51%
     - -0.76% (slow_cold, vc = 0.8 V)
   * - differential loop phase margin, vc = 0.3 and 0.8 V
     - at least 55 deg
     - 89.4 deg
     - 81.3 deg (fast_hot, vc = 0.3 V)
   * - common-mode loop phase margin, vc = 0.3 and 0.8 V
     - at least 55 deg
     - 63.9 deg
     - 60.0 deg (fast_hot, vc = 0.8 V)
   * - supply power at idle, vdd and vddd
     - at most 4 mW at tt
     - 2.53 mW
     - 
   * - supply ramp to outputs settled at the common mode, either supply first
     - at most 200 us
     - 25.9 us
     - 29.1 us (slow_cold)
   * - output common mode after the tester procedure
     - within 5 mV
     - -0.11 mV
     - -0.18 mV (fast_hot, vc = 0.3 V)
   * - -3 dB frequency of the real-number model against the transistors, both ends of vc
     - within 5%
     - -1.46%
     - -1.46% (tt)
   * - *project rows*
     -
     -
     -
   * - least rejection from 10 to 90 MHz, both ends of vc
     - at least 60 dB
     - 73.3 dB
     - 69.5 dB (fast_hot)
   * - excess over the one-pole line up to 1 MHz, both ends of vc
     - at most 3 dB
     - 0.27 dB
     - 0.68 dB (fast_hot)
   * - deviation 100 us after a fourfold overload of 1 ms, vc = 0.3 and 0.8 V
     - at most 1%
     - 0.016%
     - 0.054% (fast_hot, vc = 0.8 V)
   * - outputs back within 5 mV after a 20 us dip of vdd to 1.0 V
     - at most 100 us
     - 3.2 us
     - 3.5 us (slow_cold)
   * - vtr back within 1 mV after the same dip
     - at most 100 us
     - 21.9 us
     - 31.2 us (fast_hot)
   * - phase margin, generator averager
     - at least 55 deg
     - 64.0 deg
     - 55.7 deg (fast_hot, vc = 0.8 V)
   * - phase margin, generator servo
     - at least 55 deg
     - 74.5 deg
     - 69.3 deg (fast_hot, vc = 0.8 V)
   * - phase margin, generator follower on vcm
     - at least 55 deg
     - 69.4 deg
     - 63.9 deg (slow_cold, vc = 0.3 V)
   * - phase margin, generator follower on vc
     - at least 55 deg
     - 71.8 deg
     - 64.3 deg (slow_cold, vc = 0.8 V)
   * - phase margin, replica vtr loop
     - at least 55 deg
     - 67.2 deg
     - 57.7 deg (fast_hot)
   * - phase margin, replica source loop
     - at least 55 deg
     - 71.1 deg
     - 65.3 deg (fast_hot)
   * - phase margin, generator output follower
     - at least 55 deg
     - fails at vc = 0.8 V
     - fails at tt and fast_hot (vc = 0.8 V) and at slow_cold (both ends); open, signoff/pending
   * - current into vdd, vddd and ibias in standby
     - at most 1 uA at tt
     - 0.242 uA
     - 0.495 uA (fast_hot, reported)
   * - wake-up from pd falling to settled outputs and gain
     - at most 200 us
     - 74.5 us; 73.6 to 74.8 us over 10 mismatch samples
     - 81.6 us (fast_hot)
   * - gain error from 4 at DC after vddd is lost in standby
     - within 3%
     - +0.01%
     - -0.19% (fast_hot)
   * - from the loss of vddd in standby to settled outputs
     - at most 100 us
     - 76.1 us
     - 83.0 us (fast_hot)

The generator's output follower fails the margin script's rule against a phase that rises by more
than 90 degrees below crossover (doc/failures.rst, Generator output loop), and stays open in
signoff/pending. The figures of each block are in doc/measurements.rst, and the crossings of
process, supply and passives that the lock does not run in doc/crossings.rst.

The op-amp's gain-bandwidth product in the stage, abs(A) f where its phase passes -90 degrees (the
model testbench's reading, from the same run), is 13.1 MHz at tt, 13.7 MHz at slow_cold and
11.9 MHz at fast_hot (vc = 0.3 V). The loop testbench's gbw_mhz, the unity crossing of the
op-amp's output over its input in the closed stage, now reads near 96 MHz: with the 2 pF load
behind the output filter, C_F carries the summing node to the output above about 20 MHz, and the
ratio stays within 2 dB of unity from there on, so that crossing is no longer the op-amp's.

The real-number model (model/agave_model.sv), with every parameter read from the transistors at
the same corner, including the output filter's pole, gives -3 dB frequencies within -1.52% and
+0.49% of the transistors' at the three corners and both ends of vc (model testbench, same run;
the row model_f3db allows 5%). doc/measurements.rst gives its parameters and records.

Curves
------

The curves come from the transistors at tt (3.3 V), with the extracted array, from ``make plots``
on c746795, whose stage differs from the CI run's only in how the op-amp's outputs are released,
and in standby and the generators' quadratic term. The THD plot and its table were run again on
1171941 with the thd part of the same target (``signoff sim signoff/agave.toml thd --corner tt
--samples 0 --at vc=0.3,0.4,0.5,0.6,0.7,0.8``), since the term moves THD; the pole is unchanged
(22.74 and 61.28 kHz in both).
It runs the testbench benches/datasheet/response.sp (an .ac sweep from 100 Hz to 100 MHz at one
value of vc, with the stage and fixture of the pole testbench) and the thd testbench through
``signoff sim``, and the scripts under doc/plots/ draw the PNGs from those runs. Where a figure of
these runs is also in the CI run, the two agree to the printed digits.

.. image:: plots/bode.png
   :alt: gain and phase at vc = 0.3 and 0.8 V

Above the pole the response falls as one pole to about 1 MHz, then faster, as the output
filter's pole at 0.45 MHz adds its own slope. A notch near 7 MHz and a floor 73 to 82 dB under the
passband follow, from capacitive paths around the op-amp (Stop band, below). The gain read from
the same records (100 Ohm source, 2 pF loads):

.. list-table:: Differential gain, tt, 27 C
   :header-rows: 1

   * - frequency
     - 1 kHz
     - 100 kHz
     - 500 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
   * - vc = 0.3 V
     - 12.0 dB
     - -0.8 dB
     - -18.2 dB
     - -32.0 dB
     - -60.9 dB
     - -69.5 dB
   * - vc = 0.8 V
     - 12.0 dB
     - 6.3 dB
     - -9.4 dB
     - -19.6 dB
     - -62.0 dB
     - -69.9 dB

.. image:: plots/tuning.png
   :alt: -3 dB frequency against vc

.. list-table:: -3 dB frequency against vc, tt, 27 C
   :header-rows: 1

   * - vc
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.6 V
     - 0.7 V
     - 0.8 V
   * - -3 dB frequency
     - 22.74 kHz
     - 30.24 kHz
     - 38.02 kHz
     - 45.88 kHz
     - 53.67 kHz
     - 61.28 kHz

.. image:: plots/thd.png
   :alt: THD against vc

.. list-table:: THD at 1 kHz and 1 Vpp differential output, tt, 27 C
   :header-rows: 1

   * - vc
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.6 V
     - 0.7 V
     - 0.8 V
   * - THD
     - -84.9 dBc
     - -75.9 dBc
     - -74.1 dBc
     - -73.7 dBc
     - -73.9 dBc
     - -74.4 dBc
   * - THD without the quadratic term (c746795)
     - -58.4 dBc
     - -61.3 dBc
     - -63.8 dBc
     - -66.0 dBc
     - -67.9 dBc
     - -69.6 dBc

Without the term THD falls as vc rises, because a larger overdrive keeps every channel further
from moderate inversion at the signal peaks, so vc = 0.3 V was the worst case, where the
specification places its row. The term is sized for the least HD3 at vc = 0.3 V
(doc/measurements.rst, Quadratic term in the generator). At tt it cancels nearly all of it there,
and from 0.4 V up it leaves -74 to -76 dBc, 4.8 to 14.6 dB better than without it.

Stop band and input resistance
------------------------------

Above its pole the stage falls as one pole at least to its output filter's corner, and lies at
least 60 dB under the passband from 10 to 90 MHz, so a tone near an ADC's sampling rate does not
alias back. Two rows hold this at every corner and both ends of vc: stopband_rejection, the least
rejection from 10 to 90 MHz against the passband (at least 60 dB), and one_pole_excess, the
largest excess of the response over the one-pole line H_0/(1 + jf/f_p) through its own -3 dB
point f_p, from f_p to 1 MHz (at most 3 dB; falling below the line is allowed, and is printed as
0.00 dB here). Both come from the pole testbench's sweep from 100 Hz to 100 MHz, which also gives
the differential input resistance at 1 kHz. From the clean-clone CI run of 1171941 (transistors, extracted
array):

.. list-table::
   :header-rows: 1

   * - corner
     - excess over one pole, vc = 0.3, 0.8 V
     - least rejection, 10 to 90 MHz
     - -3 dB frequency, vc = 0.3, 0.8 V
     - input resistance at 1 kHz, differential
   * - tt
     - 0.26, 0.00 dB
     - 73.1 dB
     - 22.74, 61.28 kHz
     - 619, 226 kOhm
   * - slow_cold
     - 0.07, 0.00 dB
     - 76.0 dB
     - 28.01, 73.30 kHz
     - 458, 169 kOhm
   * - fast_hot
     - 0.67, 0.03 dB
     - 69.5 dB
     - 17.08, 46.34 kHz
     - 912, 336 kOhm

.. image:: plots/stopband.png
   :alt: response against the one-pole line, vc = 0.3 and 0.8 V

The plot comes from ``make plots`` on c746795 (``make stopband-plot`` runs the same), the response
testbench at tt. The
stop band is set by two parts added for it (doc/measurements.rst, Stop band). Each R_in gate is
driven through 260 kOhm of rppd and held by 5 pF, so that it stops following the input above
about 60 kHz: a gate that follows with a lag near 1 MHz turns R_in's channel capacitance into
conductance and lifted the response up to 7.4 dB above one pole. A passive filter outside the loop
(88 kOhm of rppd and 2 pF of cap_cmim a side, one pole at 0.45 MHz with the 2 pF load) takes 25 to
47 dB off from 10 to 90 MHz. Without both, the response lay only 38 to 40 dB under the passband
there. The input resistance is that of R_in, 1/(k_in (vc + eps)) a side, so it falls by the pole
ratio from vc = 0.3 V to 0.8 V, and with mobility it is lowest at slow_cold.

Pole drift with temperature
---------------------------

At fixed vc the pole follows the mobility of the VCFR channels, so it falls as the temperature
rises. The drift is reported and not bound. From ``make plots`` on c746795 (the response
testbench at tt and 3.3 V, transistors with the extracted array; the CI row pole_drift runs the
pole testbench at the same points):

.. list-table::
   :header-rows: 1

   * - temperature
     - -40 C
     - 27 C
     - 125 C
   * - -3 dB frequency, vc = 0.3 V
     - 33.94 kHz (+49.3%)
     - 22.74 kHz
     - 14.19 kHz (-37.6%)
   * - -3 dB frequency, vc = 0.8 V
     - 87.46 kHz (+42.7%)
     - 61.28 kHz
     - 38.63 kHz (-37.0%)

.. image:: plots/drift.png
   :alt: -3 dB frequency against temperature

The pole ratio holds at 2.58 to 2.72 over temperature, so the drift acts like a change of k. A
part set to 22.7 kHz at 27 C needs vc near 0.47 V to keep that pole at 125 C, and vc near 0.21 V
at -40 C, which is below the range (worked from the table with f proportional to vc + eps and eps
= -11.5 mV). A vc source that tracks mobility is not part of this IP.

Output noise
------------

The output noise comes from the transistors with the extracted array, in the noise testbench
(benches/noise.sp), row noise_density and the rows after it, from the clean-clone CI run of 1171941. It runs
ngspice's
.noise on the differential output at the pins from 10 Hz to 1 MHz at 20 points a decade.
The SNR compares a 1 Vpp differential sine (354 mV rms) with the noise from 10 Hz to 1 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - vc
     - density at 1 kHz
     - 10 Hz to 1 MHz
     - SNR at 1 Vpp
     - VCFR channels
     - kit resistors
   * - tt
     - 0.3 V
     - 554 nV/rtHz
     - 101.2 uV
     - 70.9 dB
     - 68.1%
     - 17.3%
   * - tt
     - 0.8 V
     - 419 nV/rtHz
     - 97.5 uV
     - 71.2 dB
     - 66.5%
     - 18.3%
   * - slow_cold
     - 0.3 V
     - 437 nV/rtHz
     - 84.0 uV
     - 72.5 dB
     - 68.2%
     - 18.6%
   * - slow_cold
     - 0.8 V
     - 341 nV/rtHz
     - 80.5 uV
     - 72.9 dB
     - 65.6%
     - 19.4%
   * - fast_hot
     - 0.3 V
     - 740 nV/rtHz
     - 124.9 uV
     - 69.0 dB
     - 67.5%
     - 15.7%
   * - fast_hot
     - 0.8 V
     - 540 nV/rtHz
     - 121.8 uV
     - 69.3 dB
     - 66.1%
     - 17.4%

The integrated noise hardly moves with vc, because the density that R_F makes and the band that
R_F and C_F leave scale inversely. The density at 1 kHz falls as vc rises, with R_F, and flicker
noise adds to it below a few kHz. The output filter and R_in's gate filter take much of what lay
above the pole before them: at tt and vc = 0.3 V the integrated noise fell from 119.2 to 101.2 uV
with them (the noise testbench before and after, same corner).

The last two columns give each group's share of the output noise power, and show that both the
VCFR units and the rppd resistors make noise. ngspice lists every noise source of every device
when its .noise gets a summary count, and measure/noise_groups.py adds the sources' powers by group:
the units under the array's instance, and the r3_cmc element of each kit resistor (every rppd,
and the CMFB's one rhigh). The line that ngspice gives for a device as a whole is not used,
because for the kit's OSDI devices (PSP and r3_cmc) it does not hold the sum of the device's
sources. The sources themselves add up to the total noise, which the script checks to 0.1%. The
rest, 14.6% at tt and vc = 0.3 V, comes from the generators' and the amplifier's transistors;
before the two filters it was 34.6%, most of it from the two input generators, whose gate noise
reached the summing node through R_in's gate capacitance.

.. image:: plots/noise.png
   :alt: output noise density at vc = 0.3 and 0.8 V

The plot comes from ``make noise-plot`` on c746795, which runs the same testbench at tt and both
ends of vc (transistors, extracted array).

Supply and common-mode rejection
--------------------------------

Each rejection is the ratio of a disturbance to the differential output that it causes, so it
is referred to the output. Referred to the input, both figures are 12 dB higher (the gain of 4).
The noise testbench gives both: its noise analysis names vdd as its input, so the ratio of the
output to the input noise is the gain from vdd to the output, and an .ac run then drives both
inputs together through their 100 Ohm. Without mismatch the two halves are alike, and what is
left comes from the asymmetry of the extracted array's wiring. From the same run as the noise
figures (transistors, extracted array):

.. list-table::
   :header-rows: 1

   * - corner
     - vc
     - from vdd, 1 kHz
     - from vdd, 100 kHz
     - from the input common mode, 1 kHz
   * - tt
     - 0.3 V
     - 140.8 dB
     - 78.1 dB
     - 92.9 dB
   * - tt
     - 0.8 V
     - 149.6 dB
     - 81.1 dB
     - 101.6 dB
   * - slow_cold
     - 0.3 V
     - 142.3 dB
     - 83.0 dB
     - 95.5 dB
   * - slow_cold
     - 0.8 V
     - 151.1 dB
     - 86.3 dB
     - 104.1 dB
   * - fast_hot
     - 0.3 V
     - 138.0 dB
     - 74.3 dB
     - 89.5 dB
   * - fast_hot
     - 0.8 V
     - 145.4 dB
     - 74.8 dB
     - 98.2 dB

Mismatch sets the figures a part will show. ``make rejection`` runs the same testbench on 10
fixed-seed mismatch samples at tt with vc = 0.3 V (transistors, extracted array):

.. list-table::
   :header-rows: 1

   * - rejection
     - least
     - most
     - sigma
   * - from vdd, 1 kHz
     - 107.1 dB
     - 134.0 dB
     - 7.9 dB
   * - from vdd, 100 kHz
     - 53.6 dB
     - 67.6 dB
     - 5.0 dB
   * - from the input common mode, 1 kHz
     - 44.5 dB
     - 70.7 dB
     - 8.1 dB

A common-mode input moves both summing nodes alike, and a conductance ratio that differs between
the halves turns it into a differential output, so the common-mode figure follows the match of
the VCFRs.

Recovery from overload
----------------------

The overload testbench (benches/overload.sp) drives the stage at 1 kHz with 62.5 mV a side, which
gives 1 Vpp between the outputs, raises the input fourfold from 1 ms to 2 ms, and returns to the
normal amplitude at a zero crossing. measure/recovery.py compares the differential output after
the overload with its waveform two periods earlier, at the same phase. The row overload_recovery
holds the largest deviation from 100 us after the overload to the end of the record (0.9 ms) to
1% of the settled amplitude, at every corner and both ends of vc. From the clean-clone CI run of
1171941 (transistors, extracted array):

.. list-table::
   :header-rows: 1

   * - corner
     - vc
     - deviation from 100 us on
     - within 1% after
     - output peak in overload
   * - tt
     - 0.3 V
     - 0.015%
     - 30 us or less
     - 1.104 V
   * - tt
     - 0.8 V
     - 0.002%
     - 30 us or less
     - 1.104 V
   * - slow_cold
     - 0.3 V
     - 0.004%
     - 30 us or less
     - 1.109 V
   * - slow_cold
     - 0.8 V
     - 0.016%
     - 30 us or less
     - 1.110 V
   * - fast_hot
     - 0.3 V
     - 0.030%
     - 30 us or less
     - 1.083 V
   * - fast_hot
     - 0.8 V
     - 0.014%
     - 30 us or less
     - 1.083 V

The output clips near 1.1 V differential (2.2 Vpp against the 4 Vpp it is driven toward), and
recovers within a few time constants of the stage's pole. The script resolves the recovery time
from 30 us after the overload, where the reference period's own start from the operating point has
died away.

THD against amplitude
---------------------

``make thd-amplitude`` runs benches/datasheet/thd_amplitude.sp, the thd testbench with its input
scaled, at tt and slow_cold and both ends of vc (transistors, extracted array; on 1171941, with
the generators' quadratic term). The amplitude is the differential output that a
gain of 4 would give, and THD takes harmonics 2 to 9 at 1 kHz.

.. list-table:: THD at 1 kHz (dBc)
   :header-rows: 1

   * - output
     - tt, vc = 0.3 V
     - tt, vc = 0.8 V
     - slow_cold, vc = 0.3 V
     - slow_cold, vc = 0.8 V
   * - 0.5 Vpp
     - -94.5
     - -86.1
     - -78.5
     - -80.8
   * - 1 Vpp
     - -84.9
     - -74.4
     - -66.9
     - -69.0
   * - 1.5 Vpp
     - -85.9
     - -69.1
     - -61.1
     - -63.0
   * - 2 Vpp
     - -46.8
     - -53.5
     - -54.3
     - -59.1
   * - 2.25 Vpp
     - -35.1
     - -39.6
     - -36.2
     - -40.7
   * - 2.5 Vpp
     - -26.4
     - -26.0
     - -26.4
     - -26.2
   * - 2.75 Vpp
     - -21.4
     - -21.2
     - -21.4
     - -21.2
   * - 3 Vpp
     - -18.7
     - -18.5
     - -18.6
     - -18.5

.. image:: plots/thd_amplitude.png
   :alt: THD against output amplitude

The quadratic term cancels the third-order bend of the channels near its optimum, which it meets
at tt and vc = 0.3 V: there THD stays near -85 dBc up to 1.5 Vpp, where the residue of higher
order takes over. Elsewhere the term is partly off its optimum (its beta2 follows hole mobility,
1.36 times the optimum at slow_cold), and THD rises by about 10 to 12 dB for each doubling of the
amplitude, as a cubic residue does. THD stays under -50 dBc to 2 Vpp in every case but tt at
vc = 0.3 V, where it reads -46.8 dBc at 2 Vpp. From 2.25 Vpp the outputs clip, and at 2.5 Vpp
every case reads -26 dBc, whatever vc. The 1 Vpp figures agree with the thd testbench at the same
corner to the printed digits. Before the term the same sweep read -58.4 and -69.6 dBc at tt and
1 Vpp, and stayed under -50 dBc only to 1.5 Vpp at vc = 0.3 V. Each run took 2 to 3.5 minutes
of wall time, four at a time.

Tester procedure
----------------

The controller holds the test mux open and the amplifier on after reset, and only a key sequence
gives access. The tester then reads every VCFR on its own through Kelvin paths, reads the offset
at the outputs, locks the controller again and sets vc for the part. The whole procedure runs in
the mux testbench (benches/mux.sp), with the RTL of the controller in ngspice's d_cosim and the
stage as transistors, at every corner of the lock and at vc = 0.3 and 0.8 V.

Frames
~~~~~~

A frame is one byte on tdi, most significant bit first, sampled on the rising edge of tck while
tcs_n is low. tcs_n must rise after the eighth rising edge, and only a complete frame of eight bits
acts. After each frame the tester gives at least three tck cycles with tcs_n high, because a new
route closes two tck cycles after its frame. During each frame tdo returns the status byte, most
significant bit first, which the tester samples on the rising edges.

.. list-table::
   :header-rows: 1

   * - byte
     - action
   * - 0xA5, then 0x3C
     - unlock (any other byte after 0xA5 leaves the controller locked)
   * - 0x80 + r (r = 1 to 7)
     - open the present route at once, then close route r; amp_off is raised for every route but 5
   * - 0x80
     - open every route and clear amp_off, still unlocked
   * - 0x00, or any other byte
     - lock, open every route and clear amp_off
   * - status on tdo
     - bit 7 is 1 while locked, bits 2 to 0 give the route as switched, bits 6 to 3 are 0

The mux testbench runs tck at 250 kHz with four idle cycles after each frame.

Routes
~~~~~~

With a VCFR routed, amp_off floats the op-amp's outputs, so the forced current flows through that
VCFR alone. The force pins carry the current and the sense pins read the voltage, so the switch
resistance drops out. The sense meter must draw no current (the testbench uses 100 GOhm).

.. list-table::
   :header-rows: 1

   * - route
     - reads
     - force, tfh to tfl
     - sense, tsh to tsl
     - at tt, vc = 0.3 and 0.8 V
   * - 1, 2
     - R_in of the p, n half
     - sump to inp (sumn to inn)
     - the same nodes
     - 309.2, 113.1 kOhm
   * - 3, 4
     - R_F1 of the p, n half
     - fbmidp to sump (fbmidn to sumn)
     - the same nodes
     - 618.4, 226.3 kOhm
   * - 6, 7
     - R_F2 of the p, n half
     - outp to fbmidp (outn to fbmidn)
     - the same nodes
     - 618.4, 226.3 kOhm
   * - 5
     - output offset, amplifier on
     - none
     - outp to outn
     - 0.0 mV without mismatch

The resistances are the Kelvin reads of the mux testbench at tt in the clean-clone CI run of
dbb4e39 (transistors, extracted array).

Steps
~~~~~

1. Power the part, with rst_n low until vddd is valid. The controller is then locked, every route
   is open and the amplifier is on.
2. Send 0xA5 and 0x3C. The next frame's status shows bit 7 low.
3. Hold the inputs at vcm (0.6 V), tfl at 0.6 V, and vc at 0.3 V.
4. For each route r of 1, 2, 3, 4, 6 and 7, send 0x80 + r and wait at least three tck cycles.
   Force +50 nA into tfh, wait 100 us and average tsh - tsl over 20 us (V_plus). Force -50 nA,
   wait 100 us and average again (V_minus). The route's resistance is
   R = (V_plus - V_minus) / (2 x 50 nA). Forcing both polarities about 0.6 V and taking the
   difference cancels the body-effect term and any constant leakage.
5. Repeat step 4 at vc = 0.8 V.
6. Send 0x85 with the inputs at vcm. After 100 us, average tsh - tsl over 20 us. This is the
   differential output offset, and a quarter of it is the input-referred offset.
7. Send 0x80, then 0x00. The outputs return to the common mode within 5 mV (row mux_return).
8. Set vc for the part, as below.

The mux testbench uses exactly these levels and times, and forces the current through ramps of
5 us.

k and eps of each VCFR
~~~~~~~~~~~~~~~~~~~~~~

With G = 1/R read at vc_1 = 0.3 V and vc_2 = 0.8 V, the conductance line G = k (vc + eps) gives

- k = (G_2 - G_1) / (vc_2 - vc_1)
- eps = (vc_2 G_1 - vc_1 G_2) / (G_2 - G_1)

At tt the clean-clone CI run of dbb4e39 gives k = 11.22 uA/V2 and eps = -11.7 mV for R_in, and
k = 5.60 uA/V2 and eps = -11.5 mV for R_F1 and R_F2 (worked from the resistances above). The
generator and replica are designed to hold eps between -20 and 0 mV at every corner, and all 60
mismatch samples of the eps testbench stayed inside it (doc/measurements.rst). An eps outside that window points to a faulty generator or replica, and because every
VCFR is read on its own, the tester sees which one.

Setting vc
~~~~~~~~~~

The pole is set by the whole feedback resistance R_F = R_F1 + R_F2 and the effective feedback
capacitance, f_p = k_f (vc + eps_f) / (2 pi C_F,eff). The tester sums the reads of routes 3 and 6
(4 and 7 for the n half) at each vc, takes k_f and eps_f of R_F from the two sums as above,
averages the two halves, and sets

    vc = 2 pi C_F,eff f_p / k_f - eps_f

for the wanted pole f_p. At tt, R_F reads 1236.8 and 452.6 kOhm, so k_f = 2.80 uA/V2 and eps_f =
-11.5 mV. With the pole testbench's 22.46 kHz at vc = 0.3 V this gives C_F,eff = 5.73 pF, against
5.58 pF for the drawn C_F (61 um square of cap_cmim at 1.5 fF/um2, fringe not counted). The rule
then predicts 61.4 kHz at vc = 0.8 V, where the pole testbench reads 60.8 kHz. The
0.9% is put down to the op-amp's finite bandwidth, which lowers the higher pole more.

The tester does not read C_F. The same reading at the other corners of the CI run gives C_F,eff =
6.29 pF at slow_cold (MIM capacitance at its high corner) and 5.17 pF at fast_hot (low corner),
so a vc set with the typical C_F,eff leaves the pole within the spread of the MIM capacitance,
about +-10%.

Devices past the kit's model flags
----------------------------------

The kit's hv MOS models flag V_GS, V_GD, V_GB and V_DS above 3.0 V, and V_SB and V_DB above
1.6 V. On a 3.6 V supply the devices below pass these flags. The flags mark where the models are
characterised. They are not the kit's reliability rules, which have not been checked here.

Every transistor of the stage was checked (844, with the array extracted) with the testbench
benches/datasheet/model_flags.sp at fast_hot and at slow_cold with vdd raised to 3.6 V. In
operation it solves 64 operating points at vc = 0.3 and 0.8 V: the inputs held at either peak of
1 Vpp differential output, and each of routes 1 to 7 closed with +50 nA and -50 nA forced (the
amplifier on for route 5). In standby (pd high, vc = 0.3 V) it solves four more, with the bench's
ibias source resting at its compliance. For each point ngspice writes its expanded netlist and
every node voltage, and measure/model_flags.py takes each transistor's six terminal voltages,
keeps the largest of each over all points and lists those past the flags (``make model-flags`` on
1171941). 346 transistors pass at least one flag: 278 in operation and 266 in standby,
68 of them only in standby. The split between the two modes is the same script run on the
operation and the standby folders apart.

The kit's 3.3 V drain-source maximum is passed in operation by 85 transistors, all of them logic
in the vdd domain that holds the full supply across an off device (the nine level shifters, the
detector, the supply hold, the op-amp's amp_off and park inverters, and the standby inverters of
the bias, each generator and the replica), and by the replica's start-up sink xsu2 and its standby
switch xssu on the same node (3.58 V), which stay open. In standby it is passed by 112, 79 of them
only in standby: the parked loop nodes sit at the rails, so current sources, cascodes and tails
that are off hold the supply. The device that opens ibias in standby is a stack of two PMOS, each
at most 2.33 V (doc/measurements.rst, Standby). The quadratic term's devices pass only V_DB (its
tail xqt, 2.31 V in operation, 2.96 V in standby).

.. list-table::
   :header-rows: 1
   :widths: 22 12 20 12 34

   * - block and devices
     - mode
     - voltages past the flags
     - largest
     - reason
   * - level shifters (72 devices), vddd detector (7), supply hold (18), the op-amp's amp_off
       and park inverters (xinvn, xinvp, xpkn, xpkp), standby inverters of the bias, the
       generators and the replica
     - both
     - V_GS, V_GD, V_GB, V_DS, V_DB, and V_SB in the hold
     - 3.60 V
     - vdd-domain logic swings from vss to vdd; V_DS of 3.6 V is past the kit's 3.3 V maximum
   * - test mux switches (26)
     - operation
     - V_GS, V_GD, V_GB
     - 3.60 V (V_GB)
     - gate at vdd while closed, at vss while open
   * - op-amp output switches xswn, xswp
     - operation
     - V_GS, V_GD, V_GB
     - 3.25 V (V_GS), 3.60 V (V_GB)
     - gate at vdd while the amplifier is on, output at 0.35 V at the signal peak
   * - op-amp park devices xparkn, xparkp
     - both
     - V_GB; V_GS, V_GD in standby
     - 3.60 V
     - gate at vdd while the amplifier is released
   * - op-amp output cascodes xcasn, xcasp, tail xtail, cascode bias xncas and xpcas, CMFB tails
       xtaila and xtailb
     - both
     - V_DB; V_DS and V_GD in standby
     - 3.25 V (operation), 3.55 V (standby)
     - drain far from the bulk at vdd or vss; off in standby with the whole supply across
   * - bias: mirror xm2 and cascode xm4; opener xopen, pull-downs and mirror switch
       (xnoff, xpoff, xfoff, xmoff); split gate xsplitn and xsplitp
     - both
     - V_DB (xm2, xm4, xopen); V_GS, V_GD, V_GB (switches)
     - 2.41 V (operation), 3.60 V (standby)
     - the switches' gates swing to the rails; xopen's well holds the pin (2.32 V)
   * - each generator: averager load xa8
     - both
     - V_DS, V_DB
     - 3.24 V (R_F2's, slow_cold, vc = 0.8 V), 3.04 V (R_in's)
     - source at vdd, drain at the averager output, which follows the channel midpoint down to
       about 0.36 V
   * - each generator: 13 current sources, sinks, shunts and the quadratic term's tail xqt
     - both
     - V_DB; V_DS and V_GD in standby
     - 2.76 V (operation), 3.60 V (standby)
     - drain far from the bulk at vdd or vss; off in standby with the whole supply across
   * - each generator: standby switches (xsg, xsk, xssc in both modes; xsfv, xsn1a, xsn1v,
       xspref, xsxc, xsxf, xsxo in standby) and the servo's vtr input xv2
     - both
     - V_DB in operation; V_GS, V_GD, V_GB in standby
     - 3.60 V
     - gate at vdd in standby, to park the loop nodes; xv2's gate on vtr, parked at vdd
   * - replica: start-up sink xsu2, its switch xssu and pull xsu3
     - both
     - V_DS, V_DB (xsu2, xssu), V_GD, V_DB (xsu3)
     - 3.58 V
     - su sits at vdd once the units conduct, so the 50 nA sink holds the supply; past the 3.3 V
       maximum, open
   * - replica: bleed reference xib, pairs, tails and drivers (xca1, xca2, xcb1 to xcb4, xdr,
       xid, xts1, xts2), switch xserr
     - both
     - V_DS (xib), V_DB; V_DS, V_GS or V_GD in standby
     - 3.02 V (operation), 3.60 V (standby)
     - drain far from the bulk at vdd or vss; off in standby with the whole supply across
   * - replica: standby switches and parked devices (xdr2, xpb1, xpb2, xsk, xsn1s, xsnr, xspa,
       xsu1)
     - standby
     - V_GS, V_GD, V_GB, V_DS, V_DB
     - 3.60 V
     - switches' gates at vdd, and z and vtr parked at vdd
   * - VCFR array: the replica's four units (x4, x25, x51, x52)
     - standby
     - V_GS, V_GD, V_GB
     - 3.60 V
     - their gates hang on the ladder from vtr, which is parked at vdd in standby

Layout
------

The VCFR array, the op-amp, the CMFB, the bias block, the output filter, the replica core and the
generator core are drawn, each by a short KLayout script in layout/ from the kit's PCells, and
each passes the kit's DRC and LVS alone in a configuration of kind analog of its own
(signoff/NAME.toml). Every stage testbench runs every drawn block from its layout, capacitance
only: the array and the output filter on Magic's netlists, the other five on the project's own
reduction of them, in which each transistor that Magic extracts finger by finger and each rppd
drawn in pieces is one device again (doc/measurements.rst, The stage on the drawn blocks). The
test mux, the level shifters, the detector and the supply hold are not drawn. The wiring between
blocks keeps its estimated loads, and no floorplan of the stage exists yet.

Areas are the bounding boxes that LVS reports in the clean-clone CI run of 18e2ee0:

.. list-table::
   :header-rows: 1

   * - block
     - instances
     - area of one (um2)
     - area in the stage (um2)
   * - vcfr_array
     - 1
     - 11,842
     - 11,842
   * - vcfr_gen_core
     - 6
     - 134,071
     - 804,426
   * - vt_replica_core
     - 1
     - 65,121
     - 65,121
   * - opamp
     - 1
     - 24,182
     - 24,182
   * - cmfb
     - 1
     - 23,659
     - 23,659
   * - bias
     - 1
     - 1,964
     - 1,964
   * - out_filter
     - 1
     - 4,046
     - 4,046
   * - drawn blocks
     -
     -
     - 935,240

Against the schematic view, the main rows move little. The schematic column is ``signoff sim
signoff/agave.toml gain offset thd pole loop noise power --schematic --corner
tt,slow_cold,fast_hot`` on 62e5e25 (every block from its schematic with estimated wire loads); the
other is the clean-clone CI run of 18e2ee0 (every drawn block extracted, the test mux, level
shifters, detector and supply hold from their schematics). Worst over the three corners unless
stated:

.. list-table::
   :header-rows: 1

   * - row
     - schematic view
     - extracted view (18e2ee0)
   * - gain error, mean and 3 sigma of 30 samples
     - -1.09%
     - +0.99%
   * - THD, 1 Vpp
     - -66.89 dBc
     - -66.88 dBc
   * - offset, mean and 3 sigma of 30 samples
     - -2.95 mV
     - -2.51 mV
   * - -3 dB frequencies at tt
     - 22.72, 61.24 kHz
     - 22.72, 61.27 kHz
   * - least stop-band rejection
     - 69.5 dB
     - 69.5 dB
   * - loop margins, dm and cm
     - 83.7, 66.2 deg
     - 81.3, 60.0 deg
   * - least inner-loop margin (generator, replica), gen_output_pm aside
     - 62.0, 60.9 deg (1171941)
     - 55.7, 57.7 deg
   * - noise at tt, vc = 0.3 V, density and integrated
     - 554 nV/rtHz, 101.3 uV
     - 554 nV/rtHz, 101.2 uV
   * - power at tt
     - 2.53 mW
     - 2.53 mW

The drawn CMFB's lead capacitor takes the common-mode margin from 66.2 to 60.0 degrees at
fast_hot, and the drawn generator's wiring the averager's from 62.0 to 55.7 degrees at fast_hot
and vc = 0.8 V, each still above the 55 degrees of its row (doc/measurements.rst, Drawn blocks).

The six generator cores take 86% of it. Each holds about 29 pF of MIM capacitance
(over the block) and rppd resistors of up to 770 um, and its rows have not been packed.

.. image:: ../layout/vcfr_gen_core.png
   :alt: generator core layout

.. image:: ../layout/vt_replica_core.png
   :alt: replica core layout

.. image:: ../layout/opamp.png
   :alt: op-amp layout

.. image:: ../layout/cmfb.png
   :alt: CMFB layout

.. image:: ../layout/bias.png
   :alt: bias layout

.. image:: ../layout/out_filter.png
   :alt: output filter layout
