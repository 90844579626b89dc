# RINDA

RINDA is a 10-bit, eight-column, time-divided AMOLED column-driver slice in SKY130,
product IP for an automotive cluster-display driver chip. One two-stage resistor-string
DAC and four class-AB buffers are shared in time among eight panel columns (each a
6.5 kohm, 35 pF line), under a 1.8 V SystemVerilog sequencer: the DAC serves the eight
columns in eight 100 ns slots of each 5.45 us line, and each buffer drives two columns in
turn through its two output switches. Supplies: VDDA 4.5 to 5.5 V, VDDD 1.62 to 1.98 V,
-40 to 105 C; references 0.3 V and 4.2 V from outside; one LSB is 3.81 mV.

The whole slice is on transistors, and the buffer with its two output switches is the
drawn core: a klayout.db script draws it, and every bench simulates its extracted netlist.
The other blocks are schematics with estimated wire loads. A real-number SystemVerilog
model of the slice (`rtl/rinda_model.sv`) takes its parameters from block runs at each
corner and mismatch sample; it judges the gray levels over all 1024 codes and is held to
the transistors at eight codes. The sequencer has a self-checking bench around the model,
a reset test and an OpenROAD flow on sky130_fd_sc_hd. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 code[79:0] load en rst_n clk  (1.8 V, from the display's timing logic)
        |
  rinda_seq (SystemVerilog)  hold latch, line schedule, wake and sleep phases
        |  dac[9:0] samp[3:0] out_a[3:0] out_b[3:0] ref_en buf_en bias_en
        |  (each through a sky130_fd_sc_hd__buf_2 output cell)
  25 x rinda_ls   1.8 V -> VDDA level shifters, true and complement
        |                      |                            |
  rinda_bias            rinda_dac                      4 x rinda_buf
  threshold-referenced  VREFH -[pMOS switch]- 64 x R    inp <- hold k
  loop, start-up,       6-bit ROM -> VH, VL             class-AB, Miller
  power-down            16 x R sub-string, current-fed  out_a k -> column 2k-1
  -> vbn, vbp           4-bit ROM -> dac_out            out_b k -> column 2k
                               |
                        4 x rinda_sh  (main gate, 1/5 fine gate, dummies,
                        ordered drivers, C_H 0.5 pF) -> hold k
```

| block | file | what it is |
|---|---|---|
| rinda_seq | rtl/rinda_seq.sv | hold latch, slot schedule, wake and sleep phases |
| rinda_ls | analog/rinda_ls.spice | 1.8 V to VDDA cross-coupled level shifter |
| rinda_bias | analog/rinda_bias.spice | self-biased current reference, start-up, power-down |
| rinda_dac | analog/rinda_dac.spice | 64-segment string, ROM selectors, current-fed sub-string |
| rinda_sh | analog/rinda_sh.spice | two-step sample gate, dummies, filtered drivers, C_H |
| rinda_buf | analog/rinda_buf.spice, layout/rinda_buf.py | rail-to-rail class-AB buffer, two output switches; drawn and extracted |
| slice | analog/rinda_slice.spice | the eight-column slice with estimated wires between the blocks (benches include it) |

## Results

The buffer was mended and redrawn since the sign-off below (held node after a full-scale
step, ordered output-switch drivers, separate clamp lines, a redraw with double rings,
mirrored tracks and shielded inputs), and the benches were extended. The closing CI run of
this revision, `bash .ci/run` on a clean clone of commit 68e77b2 with an empty HOME, ended
**SIGNOFF FAIL** on the models configuration (38 of 43 spec items, 5 of 5 planted faults
caught, 141.7 CPU-minutes of ngspice over 561 runs, 51 minutes of wall time), and make
stopped before the drawn buffer's configuration; `signoff run signoff/rinda_buf.toml` on
commit 4572daa afterwards ended **SIGNOFF PASS** (DRC, LVS, extraction, stability 52.4 deg
at ff_hot, the layout fault caught). The CI run's figures, extracted buffer unless said:

| Row | Limit | Worst (where) | Source | Status |
|---|---|---|---|---|
| function | <= 10 mV, tt | 2.50 mV | extracted | met |
| drive | <= 10 mV | 2.95 mV (ff_hot) | extracted | met |
| settle (stretch) | <= 1.8 us | 1.125 us (ss_cold) | extracted | met |
| wake | <= 15 us | 10.44 us (ff_hot) | extracted | met |
| gray_inl, gray_monotonic, gray_dnl | <= 1, >= 0, <= 0.25 LSB | 0.686 (ff_hot), 0.804 (ss_cold), 0.196 LSB (ss_cold) | model | met |
| uniformity | within +/- 24 mV | -14.88 / +12.03 mV (tt) | extracted | met |
| rejection | >= 34 dB | 57.0 dB (ff_hot) | extracted | met |
| rejection_ends | >= 34 dB | 36.2 dB (ff_hot, 1023, 4.5 V) | extracted | met |
| sleep, power | <= 3 uA, <= 6 mW | 0.242 uA, 4.78 mW | extracted | met |
| stability | >= 45 deg | 52.4 deg (ff_hot) | extracted | met |
| startup | <= 2 us | 1.72 us (ff_hot) | extracted | met |
| model_agreement | <= 3 mV | 3.352 mV (ss_cold) | model against extracted chain | missed, pending |
| hold_kick | <= 0.8 mV | 1.731 mV (ss_cold, 105 C) | extracted | missed, pending |
| float_step | <= 0.5 mV | 1.274 mV (ff_hot) | extracted | missed, pending |
| hold_droop | <= 0.5 mV | 0.472 mV (ff_hot, 105 C) | extracted | met |
| wake_ramp_end | <= 15 us | 10.33 us | extracted | met |
| dac_select, dac_select_ends | <= 0.1, <= 0.5 mV | 0.00008 mV, met | schematic | met |
| loop_op_point | <= 0.1 mV | 0.004 mV | extracted | met |
| psrr_op_point, psrr_ends_op_point | <= 0.1 mV | 0.00003 and 0.0003 mV, refused as a lost prefix (as_printed added after the run) | extracted | not judged |
| logic_bench, logic_reset, logic_with_block_runs, flow rows | 0, 0, 0, slack >= 0 | 0, 0, 0, 6.23 / 0.15 ns | RTL, model, routed | met |
| core_area (stretch) | reported | 57,379 um2 (164.8 x 348.1 um) | layout | reported |

The slice bench took 368 to 375 s of ngspice time a corner with KLU. The tables below and
the datasheet's generated tables are from the earlier sign-off and describe the buffer as
it was then.

Every figure below comes from the closing CI run, `bash .ci/run` on a clean clone of
commit 974e1a7 with an empty HOME (2026-12-23), whose `signoff run signoff/rinda.toml`
ran each bench at tt, ss_cold and ff_hot and wrote `build/signoff/rinda/spec/table.md`,
unless the row says otherwise. "Extracted" means the bench simulated the drawn buffer's
extracted netlist with every other block as a schematic (signoff's own table calls such
rows "schematic", since the other blocks are). "Model" means the real-number model with
its parameters from block runs at the same corner and sample. Both configurations end
**SIGNOFF PASS**: the models configuration with 35 of 35 spec items and 3 of 3 planted
faults, and the drawn buffer's (`signoff/rinda_buf.toml`, kind analog) with DRC, LVS,
extraction, its row and its fault. The datasheet's tables (doc/datasheet.rst) are
generated from the same run.

Locked rows of the specification:

| Row | Figure (bench) | Limit | Worst (where) | Source | Status |
|---|---|---|---|---|---|
| function | slice.func_err_mv | <= 10 mV, tt | 2.06 mV (tt) | extracted | met |
| drive | slice.drive_err_mv | <= 10 mV | 5.33 mV (ff_hot); tt 3.69, ss_cold 3.28 | extracted | met |
| settle (stretch) | slice.settle_us | <= 1.8 us | 1.11 us (ss_cold) | extracted | met |
| wake | slice.wake_us | <= 15 us | 10.42 us (ff_hot) | extracted | met |
| gray_inl | gray.inl_lsb, 30 samples a corner | <= 1 LSB | 0.697 LSB (ff_hot, sample 12); tt 0.628, ss_cold 0.662 | model | met |
| gray_monotonic | gray.min_step_lsb, 30 samples a corner | >= 0 LSB | 0.827 LSB (ss_cold, sample 20) | model | met |
| gray_dnl (stretch) | gray.dnl_lsb, 30 samples a corner | <= 0.25 LSB | 0.173 LSB (ss_cold, sample 20) | model | met |
| uniformity | chain.mid_dev_mv, 30 samples | within +/- 24 mV | -13.67 / +13.24 mV (tt) | extracted | met |
| rejection | psrr.psrr_db | >= 34 dB | 58.2 dB (ff_hot); tt 59.4, ss_cold 59.3 | extracted | met |
| sleep | sleep.i_sleep_ua | <= 3 uA, ff_hot | 0.21 uA | extracted | met |
| power | power.p_static_mw | <= 6 mW, tt | 4.73 mW | extracted | met |
| stability | loop.pm_deg | >= 45 deg | 55.3 deg (ff_hot); tt 58.6, ss_cold 63.5 | extracted | met |
| startup | startup.t_start_us | <= 2 us | 1.38 us (ff_hot) | extracted | met |
| model_agreement | agree.err_mv | <= 3 mV | 1.73 mV (ff_hot); tt 1.29, ss_cold 0.84 | model against extracted chain | met |
| logic_bench | seq.failures | 0 | 0 of 136 checks | RTL and model | met |
| logic_reset | seq.x_outputs | 0 | 0 | RTL | met |
| logic_setup | flow.setup_slack_ns, slow and fast, 5% derate | >= 0 ns | 6.23 ns | routed sequencer | met |
| logic_hold | flow.hold_slack_ns, slow and fast, 5% derate | >= 0 ns | 0.15 ns | routed sequencer | met |
| logic_routed | flow.violations | 0 | 0 | routed sequencer | met |
| core_area (stretch) | rinda_buf.area_um2 | reported | 18,097 um2 (98.3 x 184.0 um) | layout | reported |

The project's own rows (`signoff/rinda.toml`):

| Row | Figure (bench) | Limit | Worst (where) | Source | Status |
|---|---|---|---|---|---|
| gray_segment_sigma (stretch) | gray.seg_sigma_pct, mean of 30 samples | reported | 0.252% (tt) | DAC block runs | reported |
| rejection_ends | psrr_ends.psrr_db, codes 0 and 1023, VDDA 4.5 and 5.5 V | >= 34 dB | 41.9 dB (ff_hot, 1023, 4.5 V) | extracted | met |
| rejection_ripple | ripple.ripple_psrr_db, 100 kHz transient | >= 34 dB, ff_hot | 58.2 dB | extracted | met |
| uniformity_extremes | chain.mid_dev_mv, 30 samples each | within +/- 24 mV, ss_cold and ff_hot | -14.01 (ss_cold) / +14.00 mV (ff_hot) | extracted | met |
| hold_droop | hold.droop_mv, -40 and 105 C | <= 0.5 mV | 0.473 mV (ff_hot, 105 C) | extracted | met |
| wake_ramp_end | wake_ramp.wake_us | <= 15 us | 10.31 us (tt and ff_hot) | extracted | met |
| dac_residue | dacstep.residue_mv, -40 and 105 C | <= 0.5 mV | 0.114 mV (ss_cold, 105 C) | schematic | met |
| sample_pedestal | dacstep.pedestal_mv, -40 and 105 C | <= 1.5 mV | 0.909 mV (ff_hot, -40 C) | schematic | met |
| sh_pedestal_inputs | shped.pedestal_mv, VDDA 4.5 and 5.5 V | <= 1.5 mV | 1.30 mV (ss_cold, 4.5 V) | schematic | met |
| dac_dc | dacdc.dc_own_err_mv | <= 1 mV | 0.77 mV (ff_hot) | schematic | met |
| dac_servo_stability | servo.pm_deg | >= 45 deg | 61.8 deg (ss_cold) | schematic | met |
| dac_servo_start | servo.t_servo_us | <= 2 us | 1.25 us (ff_hot) | schematic | met |
| ls_delay | lsdelay.ls_delay_ns, VDDA 4.5 and 5.5 V | <= 10 ns | 1.29 ns (ss_cold, 4.5 V) | schematic | met |
| bias_vbn, bias_vbp | bias.ibn_ua, bias.ibp_ua | 3.75 to 6.25 uA | 4.82 to 5.34 uA | schematic | met |
| ramp_forward, ramp_backfeed | startup.* | <= 300 mV, <= 1 uA | 0.0002 mV, 0.54 uA (ss_cold) | extracted | met |
| asleep_forward, asleep_backfeed | ramp_asleep.* | <= 300 mV, <= 1 uA | 292.6 mV (ff_hot, about 1.3 nA through the junction), 0.0001 uA | extracted | met |
| stability (drawn buffer alone) | loop_buf: loop.pm_deg, `signoff/rinda_buf.toml` | >= 45 deg | 55.3 deg (ff_hot) | extracted | met |

All four planted faults are caught: two sub-string taps of the DAC transposed
(`tests/faults/dac_substring_taps_swapped.patch`) fail gray_monotonic through the model's
parameters; an output switch that opens a clock late and overlaps its partner
(`tests/faults/out_a_opens_late.patch`) fails logic_bench; the level shifter's loads drawn
too strong (`tests/faults/ls_loads_too_strong.patch`) fail ls_delay; and a unit of the
nMOS input pair wired to the other folding node (`tests/faults/pair_unit_wrong_side.patch`)
fails LVS. The drawn buffer has no DRC error in the kit's KLayout deck or in Magic's rules
and matches its schematic (doc/layout.rst).

`signoff run --release` was tried once on commit f1f06c2, before the pedestal benches
were converged, while four other ngspice runs shared the machine: the drawn buffer's
configuration ended SIGNOFF PASS, and the models configuration SIGNOFF FAIL, because the
slice bench at tt passed its 30-minute time-out (32 of 35 spec items passed, the three
failures being that bench's rows; faults 3 of 3). The time-outs are doubled since.

Outside CI, at the slow-hot crossing (ss, 105 C, VDDA 4.5 V, high passives;
`signoff sim signoff/rinda.toml slice --corner ss_cold --at temp=105`, extracted buffer,
an earlier commit with the same circuit): drive 6.90 mV, settle 1.23 us, function 3.91 mV,
wake 10.57 us. Every block's shortest bench at the other crossings is in doc/crossings.rst.

CPU: the closing CI run's ngspice time was 236.9 CPU-minutes over 534 runs of the models
configuration and 0.3 CPU-minutes over 3 runs of the drawn buffer's, within the 240
CPU-minute budget, and the whole run took 38 minutes of wall time on 8 cores, over the
30-minute aim (listed in `signoff/pending`). The slice bench took 1336 to 1444 s a corner
on one thread (68.9 CPU-minutes), the chain bench's 90 samples 57.2, the gray bench's 90
samples 15.7 and the planted faults 15.3, as `.ci/run` prints from the runs' logs. A CI run
of the commit before it (0944023, same figures) took 280.6 CPU-minutes and 45 minutes.

## Use

Two commands, from the project's root:

```
make slice     # the main job: the whole slice at the typical corner (about 6 to 10 minutes alone)
make test      # the tests: measurement tests, the sequencer's bench, and signoff run
```

`make slice` builds the co-simulated sequencer (Icarus) and the drawn buffer's GDS, and
runs the slice bench at tt through `signoff sim`; `make bench B=NAME C=CORNER` runs any
other bench at one corner. `make test` is what CI runs (`.ci/run`): the measurement
tests, the sequencer's bench, and `signoff run` on both configurations. `make gds` builds
the buffer's GDS, `make layout-png` redraws doc/rinda_buf_layout.png from it, and `make
crossings` runs each block's shortest bench at the crossings of the specified ranges.
`make flow` runs the sequencer's ORFS flow alone (build/flow), and `make plots` redraws
the datasheet's curves and tables from the last sign-off run (build/signoff/rinda and
build/signoff/rinda_buf).

The project needs these tools on the machine: ngspice 45 (with XSPICE d_cosim), Icarus
Verilog 13, python3 with numpy, pytest and matplotlib, KLayout with its Python module
(klayout.db), Magic and Netgen (for signoff's DRC, LVS and extraction), Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges the design against the locked specification
(`signoff/rinda.limits.toml`). Its last line is the verdict: only **SIGNOFF PASS** is
signed off. Until every row is met it ends SIGNOFF OPEN, with every open item listed in
`signoff/pending`, which CI prints.

## Files

- `analog/` the blocks, one a file, and the slice netlist
- `rtl/rinda_seq.sv` the sequencer, `rtl/rinda_model.sv` the slice's real-number model;
  `tb/` the sequencer's Icarus benches (alone, and around the model), the d_cosim wrapper,
  and the model's drivers for the gray and agreement benches
- `flow/` the sequencer's ORFS configuration, SDC and flow script
- `layout/` the drawn buffer's klayout.db script and its picture's generator
- `bench/` ngspice decks (slice, chain, psrr, psrr_ends, ripple, hold, wake_ramp, loop,
  loop_buf, startup, ramp_asleep, sleep, power, dacdc, dacstep, servo, shped, bias,
  lsdelay, agree_chain), their includes, the command benches (gray.py, agree.py, seq.sh;
  model_params.py writes the model's parameters from block runs), and the crossings
  configuration
- `measure/` Python that measures settling, rejection, linearity and agreement, and
  reports the runs' ngspice time, with its tests in `measure/tests/`
- `signoff/` the two configurations (`rinda.toml`, `rinda_buf.toml`), the locked limits' copies and `pending`
- `tests/cases/` inputs written for this project (the slice bench's lines); `tests/faults/` the planted faults
- `doc/` the datasheet with its curves and their generators (`plots.py`, `ds_tables.py`),
  design review, design notes, the layout page and picture, the crossings
