# RINDA

RINDA is a 10-bit, eight-column, time-divided AMOLED column-driver slice in SKY130,
product IP for an automotive cluster-display driver chip. One two-stage resistor-string
DAC and four class-AB buffers are shared in time among eight panel columns (each a
6.5 kohm, 35 pF line), under a 1.8 V SystemVerilog sequencer: the DAC serves the eight
columns in eight 100 ns slots of each 5.45 us line, and each buffer drives two columns in
turn through its two output switches. Supplies: VDDA 4.5 to 5.5 V, VDDD 1.62 to 1.98 V,
-40 to 105 C; references 0.3 V and 4.2 V from outside; one LSB is 3.81 mV.

This first cut is the whole slice on transistors (schematics with estimated wire loads);
nothing is drawn yet. Later work closes corners and mismatch, draws and extracts the
buffer, and brings the real-number model, the logic flow and the datasheet.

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
| rinda_buf | analog/rinda_buf.spice | rail-to-rail class-AB buffer, two output switches |
| slice | analog/rinda_slice.spice | the eight-column slice with estimated wires (benches include it) |

## Results

All figures come from the **schematic** (every block on transistors with estimated wire
loads; nothing is drawn or extracted yet, and no figure here comes from the model). They
were made by the closing CI run of 2026-12-22: `bash .ci/run` on a clean clone, whose
`signoff run signoff/rinda.toml` ran every bench at tt, ss_cold and ff_hot (the locked
corners) and wrote `build/signoff/rinda/spec/table.md`. The verdict is **SIGNOFF OPEN**:
every failure is listed in `signoff/pending`.

Locked rows of the specification:

| Row | Figure (bench) | Limit | Worst (where) | Other corners | Status |
|---|---|---|---|---|---|
| function | slice.func_err_mv | <= 10 mV, tt | 1.02 mV (tt) | ss_cold 0.87, ff_hot 1.43 (not judged) | met |
| drive | slice.drive_err_mv | <= 10 mV | 1.38 mV (tt) | ss_cold 1.11, ff_hot 0.94 | met on the schematic; the row asks for extracted buffers (not drawn yet) |
| settle (stretch) | slice.settle_us | <= 1.8 us | 1.13 us (ss_cold) | tt 1.07, ff_hot 1.02 | met (stretch) |
| wake | slice.wake_us | <= 15 us | 10.35 us (ff_hot) | tt 10.22, ss_cold 10.27 | met |
| uniformity | chain.mid_dev_mv, 30 samples | mean +/- 3 sigma within +/- 24 mV | +12.58 / -12.44 mV (tt) | (tt only) | met |
| rejection | psrr.psrr_db | >= 34 dB | 55.3 dB (tt) | ss_cold 56.3, ff_hot 55.5 | met on the schematic; the row asks for the extracted buffer |
| sleep | sleep.i_sleep_ua | <= 3 uA, ff_hot | 0.20 uA (ff_hot) | | met |
| power | power.p_static_mw | <= 6 mW, tt | 4.59 mW (tt) | | met |
| stability | loop.pm_deg | >= 45 deg | 62.9 deg (ff_hot) | tt 66.2, ss_cold 73.9 | met |
| startup | startup.t_start_us | <= 2 us | 0.41 us (ff_hot) | tt 0.35, ss_cold 0.31 | met |
| gray_inl, gray_monotonic, gray_dnl | gray.* (model) | | not built | | open: the model comes in step 3 |
| model_agreement | agree.err_mv | | not built | | open: step 3 |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routed | seq.*, flow.* | | not built | | open: step 3 |
| core_area (stretch) | $core.area_um2 | | not drawn | | open: step 2 |

The project's own rows (signoff/rinda.toml; the plan's block budgets):

| Row | Figure (bench) | Limit | Worst (where) | Status |
|---|---|---|---|---|
| dac_residue | dacstep.residue_mv | <= 0.5 mV | 0.112 mV (ss_cold at 105 C) | met |
| sample_pedestal | dacstep.pedestal_mv | <= 1.5 mV | 1.94 mV (ss_cold at 105 C); tt 0.86 / 1.46, ff_hot 1.17 / 1.35 at -40 / 105 C | **missed** at the slow-hot crossing (pending) |
| dac_dc | dacdc.dc_own_err_mv | <= 1 mV | 0.78 mV (ff_hot) | met |
| ls_delay | lsdelay.ls_delay_ns | <= 10 ns | 1.29 ns (ss_cold, VDDA 4.5 V) | met |
| bias_vbn, bias_vbp | bias.ibn_ua, bias.ibp_ua | 3.75 to 6.25 uA | 4.71 to 5.68 uA | met |
| ramp_forward, ramp_backfeed | startup.ramp_fwd_mv, ramp_vdda_sink_ua | <= 300 mV, <= 1 uA | 0.00002 mV, 0.54 uA (ss_cold) | met |
| asleep_forward, asleep_backfeed | ramp_asleep.* | <= 300 mV, <= 1 uA | 294 mV (ff_hot), 0.00008 uA (ff_hot) | met (294 mV: little margin) |

Outside CI, the slice at the slow-hot crossing (ss, 105 C, VDDA 4.5 V, high passives:
`signoff sim signoff/rinda.toml slice --corner ss_cold --at temp=105`, schematic, same
commit): drive 0.96 mV, settle 1.28 us, function 2.69 mV, wake 10.48 us (design review R6).

CPU: the slice bench (wake and four lines, 33 us, about 1,300 MOSFETs with the
sequencer in d_cosim) took 504 to 683 s of ngspice time at tt on one thread over the four
closing CI runs of 2026-12-22 (same figures each time; ngspice here prints elapsed time
only, and each run is one single-thread process, so the spread is the machine's load);
all 65 ngspice runs of a sign-off took 44 to 57 CPU-minutes (8.7 to 11.4 minutes of wall
time on 8 cores), as `.ci/run` prints from the runs' logs.

## Use

Two commands, from the project's root:

```
make slice     # the main job: the whole slice at the typical corner (about 10 minutes)
make test      # the tests: measurement tests, the sequencer's bench, and signoff run
```

`make slice` builds the co-simulated sequencer (Icarus) and runs the slice bench at tt
through `signoff sim`; `make bench B=NAME C=CORNER` runs any other bench at one corner.
`make test` is what CI runs (`.ci/run`); its sign-off part takes 9 to 11 minutes on 8
cores (44 to 57 CPU-minutes of ngspice).

The project needs these tools on the machine: ngspice 45 (with XSPICE d_cosim), Icarus
Verilog 13, python3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and the
sign-off command `signoff`, which judges the design against the locked specification
(`signoff/rinda.limits.toml`). Its last line is the verdict: only **SIGNOFF PASS** is
signed off. Until every row is met it ends SIGNOFF OPEN, with every open item listed in
`signoff/pending`, which CI prints.

## Files

- `analog/` the blocks, one a file, and the slice netlist
- `rtl/rinda_seq.sv` the sequencer; `tb/` its Icarus bench and the d_cosim wrapper
- `bench/` ngspice decks (slice, chain, psrr, loop, startup, sleep, power, dacdc,
  dacstep, bias, lsdelay) and their includes
- `measure/` Python that measures settling and rejection, with its tests in
  `measure/tests/`
- `signoff/` the configuration (`rinda.toml`), the locked limits' copy and `pending`
- `tests/cases/` inputs written for this project (the slice bench's lines)
- `doc/` design review, design notes
