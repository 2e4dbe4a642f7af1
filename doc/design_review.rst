Design review
=============

The architecture of the stage was reviewed before any circuit existed, and again later by
reading it against the specification. Each row below is a fault that was shown with a concrete case, the fix
taken, and the testbench, row or run that covers it. Rows S1 to S3 come from the second reading,
S4 from the generator's first design, R11 to R16 from the review of the first whole circuit
and of the revision that split R_F, and R17 to R33 from the review of the built stage (every
locked row met on the extracted array) and of the plan past the specification. R24 to R27 and
R29 to R33 belong to later steps of that plan (standby, the THD stretch, the drawn core and
the tracked pole) or to CI time; their rows say which.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At slow_cold a 4 MHz op-amp lowers the two -3 dB points by 2.2% and 5.2%, and the pole
       ratio falls to 2.37. The budget had no line for this droop.
     - high
     - Loaded GBW of at least 10 MHz, op-amp and CMFB budget raised to 250 uA, the eps window
       moved to -20..0 mV, and a droop line in the ratio budget.
     - pole testbench, row pole_ratio at every corner; the loop testbench prints gbw_mhz
   * - R2
     - A single-pole model fed with k_f and eps from DC reads sits 5.5% (tt) to 7.4%
       (slow_cold) above the transistors' -3 dB point at vc = 0.8 V.
     - high
     - The model carries the op-amp's omega_t and C_F,eff = C_F + C_gF/12, both from block
       simulations. Nothing is fitted to the compared figure.
     - row model_f3db at every corner (the model testbench, model/model.py)
   * - R3
     - A VCFR's conductance seen from one terminal is k(V_C - beta u), so a 10 mV difference
       between the input and output common modes moves the gain by 0.73%.
     - high
     - The generator adds beta(M - vcm), so the gate follows the threshold at the channel's own
       midpoint. CMFB error held within 3 mV.
     - gain testbench, row gain_error; the generator testbench measures the midpoint gain
       against 1 + beta
   * - R4
     - On one 3.0 V supply a PMOS inverter whose gate is at d = 0.6 V runs in triode, so its
       output no longer follows vdd - d.
     - high
     - PMOS source followers, bulk at source, shift d and s up by about 1 V ahead of the
       inverters.
     - generator testbench at slow_cold with vdd = 3.0 V over d from 0.35 to 0.85 V
   * - R5
     - At fast_hot R_F's bend gives about -54 dBc, and 2 mV of unbounded second-order generator
       error adds -55 dBc, about -48 dBc in all.
     - medium
     - Second- and third-order generator errors each bounded at 0.5 mV. The -60 dBc stretch row
       is out of reach in this arrangement.
     - thd testbench, row thd at every corner; the generator testbench's linearity figures
   * - R6
     - A framed tester stops tck after the frame, so a route selected with break-before-make
       counted on tck never closes, while tdo reports it.
     - high
     - The tester gives at least three tck cycles with tcs_n high after each frame, and tdo
       reports the route as switched.
     - mux testbench (the tester procedure); controller testbench, case with tck stopped
   * - R7
     - With vdd up first and vddd late, shifters that hold an enable low keep the op-amp off,
       flops can wake in a random route, and a latch-type shifter keeps its state when vddd
       drops.
     - high
     - The control line is amp_off, so low is safe on all six lines. vddd_detect forces every
       shifter low while vddd is invalid, and rst_n is held low until vddd is valid.
     - startup testbench in both supply orders, row startup; shifter and detector block testbenches
   * - R8
     - A frame cut after five bits leaves a free-running bit counter out of phase, so the key
       never works again until reset.
     - medium
     - Bit counter and shift register are cleared while tcs_n is high, and only a complete
       frame acts.
     - controller testbench: partial frame, reset in mid-frame
   * - R9
     - Unlock, 0x83, then 0x00: the part reads locked while route 3 stays closed and the
       amplifier stays off.
     - medium
     - Every way of locking, reset included, opens all routes and clears amp_off.
     - controller testbench: lock from each route
   * - R10
     - The procedure ended on route 5, so sense pins parked at 0 V would draw about 0.3 mA from
       each output.
     - medium
     - The procedure ends with 0x80 and then 0x00.
     - mux testbench, which ends with 0x80 and 0x00 and prints outputs_return_mv
   * - S1
     - No run puts the extracted array behind the rows. For example 0.5 pF of wiring between
       outp and sump beside 8 pF of C_F lowers the 0.8 V pole from 53 to 49.9 kHz while the
       schematic still reads 53 kHz. Unequal coupling, a DRC error or an LVS mismatch would
       pass as well.
     - high
     - Once drawn, the array gets its layout key in signoff/agave.toml and a configuration of
       kind analog with DRC, LVS and one row of its own, and every transistor row then runs
       with the extracted array.
     - signoff/vcfr_array.toml (DRC, LVS, extraction, row array_ratio); the cell's layout key in
       signoff/agave.toml, so every stage row runs on the extracted array
   * - S2
     - The THD row runs with identical halves, so even orders cancel whatever the generators'
       mismatch. A 2% difference in the d-to-g gain of the two feedback generators leaves
       -51.3 dBc of second harmonic, and -48.6 dBc in all.
     - medium
     - The generator carries a limit on its d-to-g gain spread (sigma at most 0.25%), and THD is
       run on fixed-seed mismatch samples as the project's own row thd_mismatch.
     - row thd_mismatch in signoff/agave.toml; the generator testbench's gain spread
   * - S3
     - An aborted tester run leaves the controller unlocked or armed. The next A5, 3C relocks it,
       or leaves it locked, so the tester reads an open circuit on a good part.
     - medium
     - 0xA5 is the first key byte in every state: it locks, opens all routes, clears amp_off
       and arms the key.
     - controller testbench: A5, 3C from the locked, armed and unlocked states
   * - S4
     - The generator planned as the reference thesis's chain of inverters, attenuators and a
       subtractor in PMOS (bulk at source) cannot be biased on one supply. A PMOS attenuator's
       output sits 0.4 to 0.7 V below vdd, under the PMOS threshold of 0.7 to 0.82 V, so no
       following PMOS stage turns on, and the square-law ratio cells alone miss the gain and
       linearity bounds (1% and 1.3 mV against 0.3% and 0.5 mV).
     - high
     - The generator keeps the input function g = vcm + n(M - vcm) + vc + (vtr - vcm) and its
       budgets, but computes it in a closed loop of PMOS pairs with bulk at their common source:
       a midpoint averager, a gain stage whose n = 1.25 comes from matched rppd dividers, a servo
       on vtr and a follower path for vc.
     - generator testbench (gain, linearity, headroom, bandwidth at every corner); eps testbench
   * - R11
     - With one R_F a half, THD at vc = 0.3 V was -49.06 dBc at slow_cold and -49.97 dBc at tt,
       and -51 dBc even with ideal gates: R_F's channel nears moderate inversion at its drain end
       with 0.25 V across it. The same cubic term made the 1 Vpp gain 0.85% lower than the
       small-signal gain. At vc = 0.8 V THD was -69.5 dBc.
     - high
     - R_F split at fbmid into two VCFRs of five units, each with its own generator, so each
       sees 0.125 V.
     - rows thd and thd_mismatch; the function testbench's gain against the gain testbench's
       (doc/measurements.rst, Stage after the split)
   * - R12
     - The gain error's sigma was 0.86% at vc = 0.3 V and 0.40% at 0.8 V (tt, 30 samples), about
       2.4 mV of V_C-type error and 0.26% of k mismatch; the generators' 1.73 mV offset did not
       account for the whole V_C-type part, and gain_error missed at fast_hot (-3.02%).
     - high
     - A breakdown of the random gain error by group of devices (make breakdown) put 80 to 83% of
       the variance in the generators; their offset sigma was cut to at most 1.0 mV.
     - row gain_error with 30 samples at every corner; the breakdown runs in doc/measurements.rst;
       the gen testbench with 20 samples
   * - R13
     - stability_cm was 56.6 deg at fast_hot and vc = 0.8 V; the generators' inner loops reached
       46 to 50 deg at fast_hot in scratch decks, and the replica's loops were not measured.
     - high
     - Every loop of vcfr_gen and vt_replica at least 55 deg at every corner with its real load;
       a 15 pF lead capacitor in the CMFB for at least 60 deg at the nominal corners.
     - gen_loop and replica_loop testbenches, project rows gen_averager_pm to replica_source_pm;
       row stability_cm
   * - R14
     - After the split, R_F2's midpoint swings +-0.19 V, and the threshold's curvature, which the
       beta term corrects only to first order, grows by about 2 dB: HD3 of about -57 dBc and THD
       with generator gain mismatch of -51 to -54 dBc were worked out, and R_F2's generator works
       past the linearity range first tested and needs 2.62 V of gate at 3.0 V.
     - high
     - Generator linearity and headroom measured at R_F2's operating point; a quadratic term in
       the generator only if thd_mismatch kept less than 3 dB of margin at slow_cold. It keeps
       7.6 dB (-57.62 dBc, 10 samples), so the term was not added.
     - rows thd and thd_mismatch; the gen testbench's gain_m, err2_mv, err3_mv (M over vcm +-0.19 V
       with s moving) and headroom_v at slow_cold
   * - R15
     - With routes 3 and 4 reading R_F1 and R_F2 in series, a part with eps of +10 mV in R_F1 and
       -30 mV in R_F2 reads about -11 mV and passes, while one generator is outside its window.
     - medium
     - Routes 3 and 4 read R_F1 (fbmid to sump), routes 6 and 7 read R_F2 (outp to fbmid), with
       Kelvin switches on fbmid; the controller has route[7:1] and the stage eight level shifters.
     - mux testbench reads all six VCFRs (row mux_read); mux_leak testbench covers fbmid; the
       controller testbench selects, switches and locks from routes 6 and 7
   * - R16
     - The first circuit's CI took 3.0 CPU hours: gain and offset repeat a 300 us operating-point
       transient in each of 180 samples, and two more generators, the loops and the extracted
       array come on top of the 30-minute aim.
     - medium
     - The operating-point transient shortened to 100 us, after runs with both lengths gave the
       same figures; no corner or sample fewer than the lock.
     - the comment on init in signoff/agave.toml; the CI time in README.md
   * - R17
     - The differential response stopped falling near 3 MHz and lay 38.2 to 39.5 dB under the
       passband from 10 to 90 MHz, and up to 7.4 dB over the one-pole line between 0.2 and
       1 MHz (fast_hot, vc = 0.3 V). No row looked past the -3 dB point.
     - high
     - A passive filter (88 kOhm of rppd and 2 pF of cap_cmim a side, one pole at 0.45 MHz with
       the 2 pF load) between the op-amp's outputs and the pins, outside the loop; each R_in gate
       behind 260 kOhm and 5 pF, which removes the excess (R_in's generator lagged near 1 MHz and
       R_in's channel turned the lag into conductance).
     - rows stopband_rejection (60 dB) and one_pole_excess (3 dB) from the pole testbench at
       every corner and both ends of vc; doc/measurements.rst, Stop band
   * - R18
     - The replica's source loop, opened, had a pair near 9.8 kHz in the right half-plane at tt
       with slow passives, and opened with the vtr loop closed its phase rose by 255 degrees.
       Its start-up bleeds cancelled, so err high with every unit off had no restoring current.
     - high
     - The source loop's capacitor moved from rep_s to n1s (to vss), 150 kOhm on rep_s, sense
       pairs degenerated by 100 kOhm; a start-up pull that draws current only while the units
       carry nothing; replica_loop opens each loop with the other closed.
     - rows replica_vtr_pm and replica_source_pm at every corner; replica_loop at the six
       crossings (doc/crossings.rst), no rising phase or second crossing under the margin script;
       make supply-events
   * - R19
     - The margin script took the first unity crossing and an unwrapped phase, so 435 degrees
       passed a 55 degree row; it looked for no second crossing or rising phase, and the stage's
       loop testbench had 20 points a decade.
     - high
     - Wrapped phase; a failing figure on a second unity crossing, a phase rise of more than
       90 degrees below crossover or a wrapped margin; every loop testbench at 100 points a
       decade. Under it the generator's output follower fails (open, signoff/pending).
     - tests/test_loop_gain.py and tests/test_inner_loops.py (a clean loop, a right-half-plane
       pair, two crossings, a garbled record); rows stability_dm, stability_cm and the inner-loop
       rows
   * - R20
     - The replica testbench's settling figure came from the supply ramp, not from the 20 mV
       step it was named for.
     - medium
     - settle_us now runs from the step until vtr stays within 2% of its own step; startup_us
       keeps the start-up time; doc/measurements.rst and doc/crossings.rst corrected.
     - replica testbench at every corner and at the crossings
   * - R21
     - At 3.6 V the op-amp's output-stage PMOS loads saw 3.31 V from drain to source, past the
       kit's 3.3 V maximum; devices past the models' 3.0 V and 1.6 V flags were not listed.
     - medium
     - PMOS cascodes on the output-stage loads (W 56 um, L 1 um), biased from a starved diode;
       the loads now see 0.57 to 0.76 V. The devices still past the flags are listed in the
       datasheet with their reasons.
     - amp_stress testbench; make model-flags (doc/datasheet.rst, Devices past the model flags)
   * - R22
     - No testbench drove the stage past 1 Vpp, and recovery from overload was never run.
     - medium
     - An overload testbench (four times 1 Vpp for 1 ms, then 1 Vpp) and a THD sweep up to
       clipping.
     - row overload_recovery at every corner and both ends of vc; make thd-amplitude
   * - R23
     - One passive pole at 1 to 2 MHz adds 14 to 20 dB at 10 MHz on a 38 to 40 dB floor; a CMFB
       sensing behind the filter gets a common-mode pole at 4 to 8 MHz.
     - high
     - One pole at 0.45 MHz; the loop, the CMFB, the generators and the Kelvin reads stay on the
       op-amp's own outputs; the excess row one-sided; the filter's pole in the model.
     - rows stopband_rejection, one_pole_excess, stability_cm and model_f3db
   * - R24
     - Standby at 1 uA fails at tt with the present detector (1.17 uA), and a 5 mV wake-up
       window on each output fails healthy samples.
     - high
     - Detector rebuilt at 0.23 uA (tt) with its trip points kept; ibias opened in standby and its
       current counted; wake-up judged by the common mode within 5 mV and each output within 1 mV
       of its own settled value, with the gain within 1% of its own.
     - rows standby_current (tt), standby_current_fast_hot (reported), wake_up at every corner,
       wake_up_samples (10 samples at tt); the detect testbench's trip and current figures
   * - R25
     - Holding 25 to 50 kHz over -40 to 125 C needs vc_int from 0.19 to 1.27 V, and the plan had
       the sign of R_ref's drift reversed.
     - high
     - Later step (tracked pole): measure at both ends first, state the tracked range per
       process and temperature, a saturation flag.
     - not built yet: the tracked-pole rows
   * - R26
     - A tracking loop under 1 kHz takes 0.7 to 10 ms to settle, and the start-up row would pass
       with the pole far off.
     - medium
     - Later step (tracked pole): precharge or boosted integrator, forced current scaled with
       the code, a settling row for vc_int.
     - not built yet: the tracked-pole start-up row
   * - R27
     - A drawn wrapper would join the split loop ports of vcfr_gen_core and vt_replica_core, so
       the loop testbenches would have no point to open, and the stage would run on schematics
       unseen.
     - medium
     - vcfr_gen_core and vt_replica_core are the listed cells, each loop pair two labelled pins,
       and the wrappers that join the pairs are in cells/agave.spice. Both cores are drawn, pass
       alone, and run extracted in the stage and in the loop testbenches, which open their loops
       at the cores' pins (reduced netlists, doc/measurements.rst).
     - signoff/vcfr_gen_core.toml and signoff/vt_replica_core.toml; gen_*_pm and replica_*_pm
       of signoff/agave.toml on the extracted cores
   * - R28
     - With a bench source that loses compliance below 0.2 V, a 5 ms supply ramp made the
       outputs cycle between 0 and 1 V at 10 to 40 kHz while vdd passed 1.56 to 1.9 V
       (slow_cold), and at tt the rebuilt replica's run stopped with 'timestep too small'.
     - low (below the supply range)
     - The loop that cycled is the common-mode loop through the op-amp's input pair, whose tail
       has no headroom at low vdd. A supply hold (cells/supply_hold.spice) keeps amp_off high
       until vdd passes 1.8 to 2.5 V over the corners; below that the outputs follow the inputs
       through R_F and R_in (datasheet, Supply range and start-up).
     - row supply_dip at every corner; supply_ramp, supply_dip and late_bias with 10 samples
       at every corner (make supply-events); hold testbench at the crossings
   * - R29
     - Every .ac and .noise run of the stage gets its operating point from a 100 us transient,
       so new views and sampled rows push CI past its cap.
     - high
     - The operating point's cost measured first (most of a short run; 30 us moves the gain,
       250 ns steps fail, so it stays); the stop band and the input resistance read from the
       pole testbench's sweep; thd_mismatch's samples at tt alone; shorter thd and function
       transients; sampled rejection, supply events and the THD sweep as make targets; the
       standby samples (wake_up_samples) at tt alone and the standby length as a make target.
     - CI time in README.md and doc/measurements.rst (40 minutes with standby and the quadratic
       term, against a cap of 50)
   * - R30
     - In tracked mode, standby stops the integrator and vc_int wakes from whatever its
       capacitor held, and the wake-up row would pass with the pole 28% off.
     - medium
     - Later step (tracked pole): the integrator holds in standby and its precharge runs again
       on wake-up; wake-up waits for vc_int within 1%.
     - not built yet: the tracked-mode standby and wake-up rows
   * - R31
     - In standby the generator and replica loops' capacitors float, so a long sleep wakes them
       from levels set by leakage.
     - medium
     - Each loop node of the generators and the replica switched in standby to a rail that draws
       no current (levels stated beside the switches in vcfr_gen_core and vt_replica); the
       wake-up testbench starts from that state.
     - rows wake_up and wake_up_samples; make standby-length (100 us, 1 ms and 10 ms of standby
       wake within 0.3 us of each other)
   * - R32
     - A device of a common-centroid pair moved to the wrong place keeps its connectivity and is
       seen by no check.
     - medium
     - One half of the op-amp's input device xinn strapped to inp in the layout script
       (tests/faults/opamp_pair_gate.patch), which LVS sees. Placement is not guarded: the rule
       script has no centroid measure.
     - the fault of signoff/opamp.toml, caught by lvs
   * - R33
     - In standby the device that opens ibias would hold 3.6 V from drain to source.
     - low
     - Two PMOS in wells of their own in series, the lower one with its gate at vddd in
       standby; each holds at most 2.33 V at 3.6 V. Other devices that hold the whole supply only
       in standby are listed, not cleared.
     - make model-flags, which also runs in standby (datasheet, Devices past the kit's model
       flags)
   * - R34
     - A plain .op of the shipped stage at tt, vc = 0.3 V, converges with every VCFR off; an .ac
       from it gives a gain of 0.05.
     - low
     - Testbenches start from optran, which reaches the running state.
     - datasheet, Electrical characteristics
