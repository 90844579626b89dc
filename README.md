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

RESULTS_TABLE

## Use

Two commands, from the project's root:

```
make slice     # the main job: the whole slice at the typical corner (about 10 minutes)
make test      # the tests: measurement tests, the sequencer's bench, and signoff run
```

`make slice` builds the co-simulated sequencer (Icarus) and runs the slice bench at tt
through `signoff sim`; `make bench B=NAME C=CORNER` runs any other bench at one corner.
`make test` is what CI runs (`.ci/run`); its sign-off part takes about AN_HOUR.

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
