Crossings
=========

The lock runs slow transistors with slow passives at 3.0 V and -40 C, and fast transistors with
fast passives at 3.6 V and 125 C. The specification's ranges also allow the crossings below, which
no row runs. Each block's shortest testbench ran once at each of them, outside CI, with slow_cold
beside them for comparison. Every figure is from the schematic of the block (the block testbenches
do not use the array's layout). The corners are in benches/crossings.toml, which includes the
stage's configuration, and all runs come from one command::

    make crossings

which runs, for each testbench BENCH of the table,
``signoff sim benches/crossings.toml BENCH --corner CORNERS -j 2 --out build/crossings/BENCH``.
The runs of shifter, detect and mux_leak were made with the same command before the target existed
(``make crossings CROSSING_BENCHES="shifter detect mux_leak"`` repeats them). The rows of hold,
replica, replica_loop and eps come from ``make crossings CROSSING_BENCHES="hold replica
replica_loop eps"``, run on the rebuilt replica with the supply hold, before the hold's slow
release of amp_off (which does not move its trip points: 2.15, 2.43 and 1.76 V at the lock's
corners either way). The rows of amp and gen_loop come from ``make crossings
CROSSING_BENCHES="amp gen_loop"`` on the op-amp with its cascoded output stage and the generator
under the stricter margin script (doc/failures.rst, Generator output loop), where the output
loop fails at every crossing.

.. list-table:: Corners
   :header-rows: 1

   * - name
     - transistors
     - vdd
     - temperature
     - res, cap, hbt
   * - slow_cold (lock)
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - ss_cold_3v0_fast_passives
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ff_hot_3v0_slow_passives
     - ff
     - 3.0 V
     - 125 C
     - wcs
   * - tt_slow_passives
     - tt
     - 3.3 V
     - 27 C
     - wcs
   * - tt_fast_passives
     - tt
     - 3.3 V
     - 27 C
     - bcs

The unit testbench has no supply and no passives, and signoff refuses to run it at a corner that
sets vdd it does not use; its crossings are the lock's slow_cold and fast_hot, which the unit rows
of doc/measurements.rst give.

In the table the corners are, in order: slow_cold, ss cold with fast passives, ff hot at 3.0 V,
ff hot at 3.0 V with slow passives, tt with slow passives, tt with fast passives.

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - testbench: figure
     - slow_cold
     - ss, bcs
     - ff 3.0 V
     - ff 3.0 V, wcs
     - tt, wcs
     - tt, bcs
   * - gen: supply current (uA)
     - 82.9
     - 82.9
     - 83.2
     - 83.2
     - 83.2
     - 83.2
   * - gen: g - vc - vtr at the midpoint (mV)
     - -34.7
     - -28.3
     - -25.7
     - -31.6
     - -35.1
     - -28.6
   * - gen: midpoint gain (1 + beta = 1.25)
     - 1.2499
     - 1.2498
     - 1.2501
     - 1.2502
     - 1.2499
     - 1.2498
   * - gen: second, third order at R_F2's swing (mV)
     - 0.020, 0.003
     - 0.010, 0.002
     - 0.006, 0.001
     - 0.017, 0.008
     - 0.017, 0.002
     - 0.008, 0.003
   * - gen: headroom of g (margin to vdd, V)
     - 2.947 (0.054)
     - 2.948 (0.052)
     - 2.908 (0.092)
     - 2.903 (0.097)
     - 3.231 (0.069)
     - 3.233 (0.067)
   * - gen: bandwidth into 4 pF (MHz), peaking (dB)
     - 1.36, 0.01
     - 1.75, 1.72
     - 1.05, 1.93
     - 0.81, 0.10
     - 1.06, 0.02
     - 1.38, 1.83
   * - gen: step overshoot (%)
     - 5.2
     - 19.1
     - 25.4
     - 11.6
     - 8.8
     - 21.9
   * - gen_loop: least margin of averager, servo, follower on vcm, follower on vc, output (deg),
       under the stricter margin script, R_in's generator behind its gate filter
     - 68.7, 80.1, 66.0, 65.7, fails
     - 59.2, 77.4, 56.9, 57.3, fails
     - 62.9, 70.0, 70.4, 74.1, fails
     - 80.1, 73.4, 78.5, 81.7, fails
     - 77.1, 76.4, 76.1, 77.6, fails
     - 63.4, 73.3, 67.2, 69.2, fails
   * - replica: vtr error against the unit's V_TN (mV)
     - -1.62
     - -4.66
     - -0.20
     - -0.77
     - -0.76
     - -0.97
   * - replica: settling of a 20 mV step of vcm (us), overshoot (%)
     - 8.0, 0
     - 5.7, 7.3
     - 8.9, 15.0
     - 5.6, 0
     - 8.5, 0
     - 6.8, 10.5
   * - replica_loop: margin of the vtr loop, the source loop (deg), each with the other closed
     - 77.3, 78.2
     - 67.0, 72.8
     - 60.9, 66.1
     - 71.1, 67.9
     - 74.4, 75.3
     - 64.4, 69.8
   * - eps: eps of generator and replica (mV, window -20 to 0)
     - -8.2
     - -5.5
     - -8.4
     - -13.6
     - -15.6
     - -10.2
   * - hold: vdd at release, at hold (V)
     - 2.43, 2.09
     - 2.54, 2.18
     - 1.76, 1.45
     - 1.59, 1.31
     - 2.10, 1.78
     - 2.23, 1.90
   * - hold: supply current at the corner's vdd (uA)
     - 0.28
     - 0.45
     - 0.69
     - 0.44
     - 0.38
     - 0.61
   * - amp: DC gain (dB), loaded GBW (MHz), vc = 0.3 V, cascoded output stage
     - 93.8, 26.1
     - 93.7, 23.5
     - 88.2, 15.2
     - 88.1, 15.1
     - 92.4, 20.8
     - 92.3, 19.7
   * - amp: margin DM, CM (deg), vc = 0.3 V, cascoded output stage
     - 84.1, 75.1
     - 72.6, 70.2
     - 67.8, 65.4
     - 77.2, 71.0
     - 81.8, 73.8
     - 71.1, 68.8
   * - amp: common-mode error (mV)
     - -0.07
     - -0.07
     - -0.17
     - -0.19
     - -0.11
     - -0.10
   * - shifter: delay rising, falling (ns)
     - 1.47, 4.75
     - 1.46, 4.74
     - 1.26, 4.10
     - 1.27, 4.11
     - 1.13, 3.40
     - 1.12, 3.39
   * - shifter: current low, high (nA)
     - 0.68, 0.09
     - 0.68, 0.09
     - 1.60, 1.08
     - 1.60, 1.08
     - 1.22, 0.13
     - 1.22, 0.13
   * - detect: trip rising, falling (V)
     - 0.832, 0.799
     - 0.877, 0.847
     - 0.808, 0.745
     - 0.721, 0.663
     - 0.794, 0.749
     - 0.857, 0.813
   * - detect: current with vddd valid (uA)
     - 0.14
     - 0.24
     - 0.34
     - 0.21
     - 0.18
     - 0.30
   * - mux_leak: leakage into sump and fbmid (pA)
     - 0.85
     - 0.85
     - 46.0
     - 46.0
     - 0.88
     - 0.88
   * - mux_leak: load on sump (fF)
     - 35.1
     - 29.1
     - 29.0
     - 35.0
     - 35.0
     - 29.0
   * - mux_leak: force, sense on-resistance (kOhm)
     - 4.1, 8.6
     - 4.1, 8.6
     - 7.4, 15.0
     - 7.4, 15.0
     - 4.7, 9.6
     - 4.7, 9.6

The loop and op-amp margins are the least over vc = 0.3 and 0.8 V and over the R_F and R_in gate
loads. The op-amp testbench's ideal R_F and C_F stand-ins take the value of the lock corner with
the same temperature, with C_F as the kit's MIM capacitor, so it follows the cap corner. The
leakage below 1 pA at 27 C and -40 C is the 1 TOhm shunt on every node (rshunt of the
configuration), not the switches.

What the crossings show
-----------------------

- Every block works at every crossing, and every figure that has a limit in the configuration
  meets it there: the generator loops but the output loop, and the replica loops, hold at least
  55 degrees, eps stays in
  its window, the shifters and the detector switch, and the generator keeps its headroom at 3.0 V.
- Fast passives with slow transistors leave the generator's followers 56.9 and 57.3 degrees, the
  thinnest margins met here (the output loop, 55.3 degrees under the earlier script, now fails
  the stricter one at every crossing): the fast MIM and rppd
  corners shrink the compensation that the slow transistors need. The same crossing shows the
  largest replica vtr error, -4.7 mV. Neither is a row of the lock, and the case is not a row of
  the configuration, because it meets the row's limit.
- Fast passives raise the generator's step overshoot to 19 to 25%, with 1.7 to 1.9 dB of peaking
  into 4 pF, against 5 to 12% with slow ones. The replica's vtr overshoots a 20 mV step of vcm by
  up to 15% (ff at 3.0 V) and settles within 2% of the step in 9 us at most.
- The detector's load is rhigh, so its trip points now move with the resistor corner as well:
  slow passives lower them. Its falling trip reaches 0.663 V at ff, hot and 3.0 V with slow
  passives, below the 0.72 V that the lock's corners keep, where the earlier PMOS-string load
  read 0.678 V at ff, hot and 3.0 V with either passives. The detect rows were rerun on the
  present detector with ``make crossings CROSSING_BENCHES=detect``.
- The supply hold releases the amplifier between 1.59 V (ff, hot, slow passives) and 2.54 V (ss,
  cold, fast passives), so it releases below the 3.0 V end of the supply range at every crossing.

The replica's source loop
-------------------------

Before the replica was rebuilt, the source loop was opened with vtr held, and at tt with slow
passives its margin read 435.3 degrees. Its loop gain had a sharp resonance near 9.8 kHz, 40 dB
above its flat gain of 70 dB, and at that crossing the phase rose by 175 degrees through it (5.8
to 180.1 degrees between 9.1 and 10.5 kHz), where at every other corner it fell by about 180
degrees: a pair in the right half-plane. Opened with the vtr loop closed, as it runs, the same
loop's phase rose from 0 to 255 degrees below its crossover, with a real pole in the right
half-plane near 100 Hz. Neither reading is a margin.

The cause was the source loop's Miller capacitor from rep_s to n1s. From rep_s through the sense
pair to n1s and back through that capacitor runs a second loop, positive at the frequencies where
the capacitor couples, which opening the source loop at xs7's gate does not break. rep_s has
little conductance of its own: the units give it some while vtr is held, and with the vtr loop
closed their current no longer depends on rep_s at all. So that path made the lightly damped pair
with vtr held, and poles in the right half-plane with the vtr loop closed. A resistor on rep_s
alone did not cure it (150 kOhm added to the old replica, vtr loop closed: the phase still rose
by 252 degrees at tt). The rebuilt replica compensates the source loop on n1s to vss, gives rep_s
150 kOhm to vss, and degenerates the sense pairs (Design failures, Replica source loop).

replica_loop now opens each loop with the other closed, at 100 points a decade. At the six
crossings and the lock's tt and fast_hot, each loop crosses unity once, the vtr loop's phase only
falls below its crossover, and the source loop's phase rises by at most 44 degrees below its
crossover (slow_cold), as it recovers from the lag that the vtr loop's own crossover puts near 50
kHz. Its phase stays at least 31 degrees above -180 degrees below its crossover, so the replica is
no longer conditionally stable. These readings of the phase come from the records of the same
runs, looked at outside the testbench, which prints the margin at crossover alone.
