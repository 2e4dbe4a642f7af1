# AGAVE

AGAVE is a fully differential, inverting anti-alias gain stage for the sensor interface of an
industrial and automotive chip on IHP SG13G2. Its gain is 4, set by the ratio of two voltage-tuned
floating resistors (VCFRs), and its one pole is tuned by a control voltage vc from 0.3 to 0.8 V.
Each VCFR is a string of triode sg13_hv_nmos units whose gate is held by a generator of its own
at (V_D + V_S)/2 + V_C + V_TN, so its conductance is k(V_C + eps) and the gain does not move with
vc. V_TN comes from one shared threshold replica. A quadratic term in each generator cancels the
bend of the channels' threshold and of their cubic in V_DS, which takes THD at 1 Vpp under
-66 dBc. A key-protected controller routes each VCFR, or the outputs, to Kelvin test pins. A pin
pd puts the stage in standby, where it draws 0.24 uA at tt and from which it wakes in under
85 us.

## Block diagram

```
                          C_F (cap_cmim)
                  +-----------||-------------+
                  |                          |  amp_outp    out_filter
inp --100R--+--[R_in]--+--[R_F1]--+--[R_F2]--+-----+-----[88k]---+--- outp (2 pF)
            |    ^     |    ^   fbmid   ^          |              |
            |  gen_in  |  gen_f1       gen_f2      |            2 pF
            | (RC 260k | d=fbmid      d=amp_outp   |
            |  5 pF)   | s=sump       s=fbmid      |     vc   vcm   ibias
            | d=inp    |                           |      |    |      |
            | s=sump   |                           |  +---------------------+
            |         (-) op-amp (+)               |  | bias -> nbias pbias |
            |        sump   + cmfb                 |  | vt_replica -> vtr   |
inn -- mirror image of the half above -------- amp_outn -- out_filter -- outn

tck tcs_n tdi rst_n -> agave_ctrl (RTL, vddd) -> level_shift x8 (vdd_ok from vddd_detect)
    -> route1..7 -> test_mux (26 NMOS switches) -> tfh tfl tsh tsl
    -> amp_off, held high by supply_hold while vdd is too low -> op-amp
pd -> ninth level_shift -> standby -> bias, generators, replica, supply_hold, op-amp
```

R_in is four parallel strings of ten units (W 2 um, L 10 um); R_F is two strings of five units in
series, R_F1 from sump to fbmid and R_F2 from fbmid to amp_outp, so that each sees half of the
feedback swing. Each of the six VCFRs has a generator of its own that reads its two terminals. The
six VCFRs and the replica's four units form one common-centroid array, drawn from the kit's
PCells (layout/vcfr_array.py). The op-amp, the CMFB, the bias block, the output filter, the
replica core and the generator core are drawn too, each by a script of its own in layout/, and
each passes DRC and LVS alone. Every drawn block runs from its layout in every transistor row of
the stage, the array and the output filter on Magic's extracted netlists and the other five on
the project's own reduction of them (layout/reduce_extracted.py), in which each device that Magic
splits into fingers or pieces is one device again. Routes 1 and 2 read R_in,
3 and 4 R_F1, 6 and 7 R_F2 (p half first), and route 5 the op-amp's outputs.

A passive RC filter (rppd and cap_cmim, one pole at 0.45 MHz with the 2 pF load) lies between the
op-amp's outputs and the pins, outside the loop. The loop, the CMFB and the Kelvin reads stay on
the op-amp's own outputs. Each R_in gate is driven through an RC of its own (260 kOhm, 5 pF), so
that it stops following the input well below the generator's 1 MHz bandwidth. Together they keep
the response within 3 dB of one pole up to 1 MHz and 60 dB under the passband from 10 to 90 MHz
(doc/measurements.rst, Stop band).

![VCFR array layout](layout/vcfr_array.png)

## Results

The transistor rows run with every drawn block extracted from its layout (capacitance only) and
the four undrawn ones (test mux, level shifters, detector, supply hold) from their schematics, with
the kit's models. The rows above the project rows and their limits are the specification's; the
project rows are the project's own. Each drawn block's configuration of kind analog
(signoff/NAME.toml: DRC, LVS, extraction and one row on the block alone) ends in SIGNOFF PASS.
`signoff run signoff/agave.toml` ends in SIGNOFF OPEN: every locked row is met, and one project
row, the generator output follower's phase margin (gen_output_pm), fails the margin script's
rules and stands open in [signoff/pending](signoff/pending) with its figure. Only SIGNOFF PASS is
signed off.

Figures from the clean-clone run of `.ci/run` on commit 18e2ee0 (2026-12-25, 46 minutes on 8
cores), which ran every configuration (every corner of the lock, fixed-seed mismatch samples where
a row asks for them):

| row | limit | figure | where |
|---|---|---|---|
| function_tt, function_corners: gain error in transient, both ends of vc | within 3% | -0.10% and +0.03% (tt), -0.32% (worst) | fast_hot |
| gain_error: gain error at 1 kHz, mean and 3 sigma | within 3% (1.5% stretch) | +0.99% | slow_cold, vc = 0.3 V, 30 samples |
| thd: 1 kHz, 1 Vpp differential | at most -50 dBc (-60 dBc stretch) | -66.88 dBc (stretch met; -58.03 dBc without the quadratic term, run on 1171941) | slow_cold, vc = 0.3 V |
| offset: input-referred, mean and 3 sigma | within 6 mV | -2.51 mV | fast_hot, 30 samples |
| pole_ratio | at least 2.4 | 2.619 | slow_cold |
| pole_low, pole_high | at most 25 kHz, at least 50 kHz | 22.72 kHz, 61.27 kHz | tt |
| pole_drift (reported) | none | 33.92 kHz at -40 C, 14.18 kHz at 125 C | tt, vc = 0.3 V |
| mux_read: Kelvin read against in-circuit value, all six VCFRs | within 2% | -0.76% | slow_cold, vc = 0.8 V |
| stability_dm, stability_cm: loop phase margin | at least 55 deg | 81.3 deg, 60.0 deg | fast_hot, vc = 0.3 V; fast_hot, vc = 0.8 V |
| power at idle | at most 4 mW | 2.53 mW | tt |
| startup: supply ramp to settled outputs | at most 200 us | 29.1 us | slow_cold |
| model_f3db: model against transistors, -3 dB frequency | within 5% | -1.46% | tt |
| logic_bench, logic_reset: controller testbench around the model, reset test | 0 | 0 failures, 0 unknown outputs | RTL in Icarus |
| flow_setup, flow_hold, flow_violations: routed controller, 5% derate | at least 0 ns, 0 | 28.26 ns, 0.098 ns, 0 | slow, fast corner |
| thd_mismatch (project row) | at most -50 dBc | -75.38 dBc | tt, 10 samples |
| mux_return (project row): output common mode after the tester procedure | within 5 mV of 0.6 V | -0.18 mV | fast_hot, vc = 0.3 V |
| gen_*_pm, replica_*_pm (project rows): inner loops of the generator and the replica | at least 55 deg | 55.7 deg (generator's averager), 57.7 deg (replica's vtr loop); gen_output_pm fails, open | fast_hot, vc = 0.8 V; fast_hot |
| stopband_rejection (project row): least rejection, 10 to 90 MHz | at least 60 dB | 69.5 dB | fast_hot |
| one_pole_excess (project row): excess over one pole up to 1 MHz | at most 3 dB | 0.68 dB | fast_hot |
| overload_recovery (project row): 100 us after a fourfold overload | at most 1% | 0.054% | fast_hot, vc = 0.8 V |
| supply_dip, supply_dip_vtr (project rows): after a 20 us dip to 1.0 V | at most 100 us | 3.5 us (outputs), 31.2 us (vtr) | slow_cold; fast_hot |
| standby_current (project row): vdd, vddd and ibias with pd high | at most 1 uA | 0.242 uA (0.495 uA at fast_hot, reported) | tt |
| wake_up, wake_up_samples (project rows): pd falling to settled outputs and gain | at most 200 us | 81.6 us; 74.8 us over 10 samples at tt | fast_hot; tt |
| vddd_loss_gain, vddd_loss_recovery (project rows): vddd lost in standby | within 3%, at most 100 us | -0.19%, 83.0 us | fast_hot |
| noise_density, noise_integrated (reported) | none | 341 to 740 nV/rtHz, 80.5 to 124.9 uV | every corner, both ends of vc |
| input_resistance (reported) | none | 169 to 912 kOhm | every corner, both ends of vc |
| array_ratio (vcfr_array.toml): R_in against R_F on the extracted array | 4 within 0.2% | 4 within 2.3e-5% | vc = 0.3 and 0.8 V |
| rows of the other drawn blocks, each in its own configuration, on Magic's netlist | see signoff/NAME.toml | filter_pole 404 to 529 kHz, opamp_dc_gain 88.2 dB, cmfb_cm_error -0.74 mV, bias_ratio -0.19%, replica_vtr_error -1.81 mV, gen_core_offset -34.86 to -25.77 mV | worst of three corners |

Six planted faults are caught: the generator slip by pole_low, a C_F sized for half of R_F by
pole_high, a lock that leaves its route closed by logic_bench, an ibias opener left on in standby
by standby_current, two swapped gate lines in the array by its LVS, and one half of the op-amp's
input device on the wrong input by the op-amp's LVS. The generator slip and the opener are
schematic errors carried into the layout, so they reach the extracted stage with LVS clean. The
[datasheet](doc/datasheet.rst) has the tester procedure, the curves, the stop band, the noise,
supply and common-mode rejection, overload, THD against amplitude, the supply events and the
behaviour below 3.0 V, standby and wake-up, and the devices past the model flags. The block figures are in
[doc/measurements.rst](doc/measurements.rst), the crossings of process, supply and passives in
[doc/crossings.rst](doc/crossings.rst), the design review in
[doc/design_review.rst](doc/design_review.rst) and the design failures in
[doc/failures.rst](doc/failures.rst). Outside CI, `make supply-events` found 28 of 30 slow supply
ramps settling and two stopping in ngspice at the supply hold's release; they are listed in
signoff/pending as well.

## Tools

The project needs:

- `signoff`, the project's sign-off command, which runs the testbenches over the corners and
  judges every row;
- ngspice 45 with XSPICE `d_cosim` and its Icarus Verilog bridge (ivlng), and Icarus Verilog 13;
- the IHP SG13G2 kit under `$PDK_ROOT` (ngspice models, OSDI files and the KLayout PCells);
- KLayout with its Python module, which draws the array and runs the project's own rule check;
- Yosys and OpenROAD with the OpenROAD flow scripts and their IHP SG13G2 platform under
  `$FLOW_HOME` (default /opt/orfs/flow), for the controller's flow;
- Python 3 with NumPy, for the testbenches' own measurements, and GNU make.

## Use

On a fresh machine with these tools, two commands do all the set-up:

```
make        # the whole stage at typical: gain in transient with the controller, both -3 dB points
make test   # what CI runs: unit tests, controller testbench, every block's layout and rule check, then every signoff run and signoff/pending
```

`.ci/run` installs the Debian packages it needs and runs `make test`. A single testbench runs at
one corner with `signoff sim signoff/agave.toml BENCH --corner tt`. Outside CI, `make crossings`,
`make breakdown`, `make supply-events`, `make model-records`, `make plots`, `make stopband-plot`,
`make model-flags`, `make rejection`, `make noise-plot`, `make thd-amplitude` and `make standby-length`
make the records
of the documents. The plot targets need matplotlib (give `PYTHON=` an interpreter that has it).

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; agave.spice is the top; vcfr_array.spice is typed out by vcfr_array.py |
| rtl/ | agave_ctrl.sv, the test-access controller |
| model/ | agave_model.sv, the real-number model of the stage with its test access; its SystemVerilog benches (model_response.sv, model_reads.sv), and model.py and model_records.py, which fit it to the transistors and run it |
| flow/ | the controller's run through the stock OpenROAD flow and its timing at the slow and fast corners |
| layout/ | one layout script a drawn block (vcfr_array.py, opamp.py, cmfb.py, bias.py, out_filter.py, vt_replica_core.py, vcfr_gen_core.py) and its PNG, pcells.py (what the scripts share), check_rules.py (LU.b and wide-line spacing), layout_png.py (the PNGs), reduce_extracted.py (the netlists that the stage simulates, from Magic's) |
| benches/ | stage testbenches (plain ngspice decks) and their fixtures, block testbenches in blocks/, the datasheet's decks in datasheet/; mux_stimulus.spice is typed out by mux_stimulus.py beside it |
| measure/ | the measurement scripts that the testbenches' post steps and the make targets run: harmonics, loop and inner-loop margins, noise groups, overload recovery, model flags, the mismatch breakdown's cell copies |
| tests/ | unit tests of the measurement scripts, the controller testbenches and reset test (ctrl/), test cases and planted faults |
| signoff/ | the sign-off configurations (the stage, and each drawn block of kind analog), the locked limits and the list of open items |
| doc/ | measurements, design review, design failures |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V analog supply and ground |
| vddd | supply | 1.08 to 1.32 V supply of the controller |
| inp, inn | input | signal inputs, common mode 0.6 V |
| outp, outn | output | outputs through the output filter (88 kOhm each), common mode 0.6 V, 1 Vpp differential into 2 pF each |
| vc | input | control voltage, 0.3 to 0.8 V |
| vcm | input | 0.6 V common-mode reference |
| ibias | input | 10 uA sunk into the stage |
| tfh, tfl, tsh, tsl | analog | Kelvin force and sense pins of the test mux |
| tck, tcs_n, tdi, rst_n | input | controller clock, frame select, data, reset (vddd levels) |
| tdo | output | controller status |
| pd | input | standby, high active (vddd levels); low, or vddd invalid, and the stage runs |
