Sequencer bench, reset test and flow: notes
===========================================

The sequencer is judged by two command benches of the sign-off configuration, neither
with a corner. In the logic bench (``seq``, ``bench/seq.sh``) rinda_seq
drives the ideal slice of the real-number model through wake, lines, an early load, sleep
and reset, and the same run holds the reset test. The flow (``flow``,
``flow/run_flow.sh``) takes the RTL through the stock OpenROAD flow on sky130hd and reads
its slack and violations. In the commands below, CONFIG is a configuration that includes
``signoff/rinda.toml`` and these two benches.

Logic bench
-----------

``bench/seq.sh`` compiles ``tb/tb_rinda_slice.sv``, ``rtl/rinda_model.sv`` and
``rtl/rinda_seq.sv`` with Icarus (``-g2012``) on every run, into the run folder
(``$SIGNOFF_DIR``, else ``build/tb``), and runs the result. No parameter file is given, so
the model is the ideal slice: 65 equal taps from 0.3 to 4.2 V, no pedestal, kick, offset or
gain error, and each column takes its buffer's value at once while its switch is closed.
The expected far end of a column is then exactly ``far_of_code`` of its code.

The same testbench runs a second time, at every corner, as the command bench
``seq_blocks`` (``bench/seq.sh --block-runs``): the script first writes a parameter file
from that corner's block runs (``bench/model_params.py --buffer``), so the columns follow
their measured slew rates and time constants and the held nodes carry the measured
pedestal, kick and opening step. Its row is logic_with_block_runs.

=================  =============================================  ==========================================
step               stimulus                                       checked
=================  =============================================  ==========================================
power-up reset     inputs random, rst_n asserted between edges,   no output bit unknown, every output low
                   held 3 clocks, released, 4 random clocks
wake               en 11 ns after an edge, a load 10 clocks       bias_en 2 edges after en, ref_en and
                   into ARM                                       ready 40 T apart; nothing moves for a
                                                                  whole line after READY
lines 1 to 3       a load every 109 clocks, eight distinct        every samp, out_a, out_b and dac edge at
                   codes a line, each column new every line       its time in the line schedule; every
                                                                  column at its code at the line's end
early load         line 5 loaded on edge 100 of line 4            line 4's edges up to the load, line 5
                                                                  whole
sleep              en falls at 21.6 T of line 6, a load while     ready falls and every switch opens 3
                   asleep                                         edges after en, the enables one clock
                                                                  later, dac 0 half a clock after that;
                                                                  the load ignored
reset in a line    second wake, line 7, rst_n asserted at         every output low at once and known; the
                   54.3 T, inputs random for 3 clocks             closed switches open at the reset
wake after reset   en high through the reset, line 8              bias_en 5 edges after the release, then
                                                                  the wake times; line 8 whole
=================  =============================================  ==========================================

Throughout the run the bench also checks the following:

* out_a_k and out_b_k are never closed together (its own count and the model's
  ``overlaps``).
* dac never changes while a samp is closed.
* No column moves while its switch is open. Columns are sampled every 10 ns, 3 ns off the
  25 ns grid of edges, so a switch never moves at a sample.
* Every column driven for at least 48 T is within tolerance of its code when its switch
  opens (46 openings), besides the checks at each whole line's end.
* No sample is taken before the slice is awake. The model counts in ``early_samples``
  every sample that closes before ``bias_en`` has been high for the bias start-up time
  and ``ref_en`` for the servo start-up time (1.38 us and 1.25 us, the worst corner of the
  startup and servo benches), or while ``buf_en`` is low; the bench checks the count is 0.

The tolerance is the model's own ``settle_bound`` for 48 T: what a column keeps of a
full-scale step in either direction after 48 T, plus the spread of the held-node kick
over previous levels and the largest opening step, plus 1 uV of rounding. The ideal slice
has none of these, so its tolerance is 1 uV. With the block runs of the schematic buffer
it was 0.68, 0.47 and 0.83 mV at tt, ss_cold and ff_hot. Any other code lies at least one
LSB away, so a column that got a wrong code misses by far more. Line 8 holds codes 508 to
515, one LSB apart, on columns 1 to 8.

The reset test counts, in ``x_outputs``, the output bits of rinda_seq (26, ready
included) that were x or z at any sample after a reset. The samples are taken at the
assertion before any clock edge, after three clocks held, and four clocks after the
release at power-up, and at the assertion and after three clocks in line 7. Inputs are
random from a fixed seed (11) around the power-up reset and while the reset in line 7 is
held. The script exits non-zero when the count
is not 0, and then signoff keeps no figure of the run, so both logic rows read "not
measured" and fail. It also exits non-zero, with no figure, after a compile error or a
simulation that ended without its closing line. ``failures`` counts the failed checks.

The results below come from the RTL and the model's ideal slice, except the
seq_blocks line, which uses the schematic buffer's block runs.

=====================================================  ========  ========  =========  ========
command                                                checks    failures  x_outputs  CPU
=====================================================  ========  ========  =========  ========
``signoff sim CONFIG seq``                             137       0         0          1 s
``signoff sim CONFIG seq_blocks --corner C``           137       0         0          55-75 s
=====================================================  ========  ========  =========  ========

Two planted faults aim at this bench. ``tests/faults/out_a_opens_late.patch`` opens
out_a_k one clock late, half a clock after out_b_k closes, so buffer k drives both its
columns with column 2k's code for 25 ns; the schedule windows, the overlap counts and the
settled values of columns 1, 3, 5 and 7 catch it. ``tests/faults/sample_in_arm_phase.patch``
lets a load start a line as soon as ARM begins, so the first samples close before the
servo has started; a hand run of the patched copy failed 13 checks, four of them in the
early-sample count. Both are run by ``signoff run`` as faults of the logic_bench row.

A copy of the RTL with dac left out of the reset was tried by hand: 10 output bits were
unknown (``x_outputs = 10``, exit 1).

Flow
----

``flow/run_flow.sh`` runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``
with its work and results under ``$SIGNOFF_DIR`` (else ``build/flow``), emptied first, so
every run starts from the RTL. ``NUM_CORES`` is nproc, at most 2, because the flow shares
the machine with the analog benches of a sign-off run. Yosys reads the SystemVerilog
through slang (``SYNTH_HDL_FRONTEND = slang``, ``read_slang`` built in).

=======================  ======================================================
setting                  value
=======================  ======================================================
slow corner              sky130_fd_sc_hd__ss_n40C_1v60
fast corner              sky130_fd_sc_hd__ff_n40C_1v95
synthesis                ``SYNTH_ARGS = -noabc``
floorplan                ``CORE_UTILIZATION = 35``, ``PLACE_DENSITY = 0.55``
repair margins           ``HOLD_SLACK_MARGIN`` and ``SETUP_SLACK_MARGIN`` 0.1 ns
clock                    50 ns on clk, derate 0.95 early and 1.05 late
rst_n, en                false paths (asynchronous, each has its synchroniser)
load, code               0 to 10 ns after the falling edge, driven by buf_2
outputs                  50 fF each, valid within 10 ns of the rising or falling
                         edge that moves them (output delay 15 ns to both edges)
samp                     within 4 ns of either edge (output delay 21 ns)
=======================  ======================================================

The two corners are the kit's nearest views to VDDD's ends. On the routed block the ss
and ff views at 100 C gave 0.02 to 0.6 ns more slack than these cold ones. samp's 4 ns
bound puts the sample gate's opening at least 20 ns before the next code at the pins, with
the dac lines as early as their 0 ns minimum allows and the clock's shortest high time,
24 ns (datasheet, Operating conditions). The race bench runs those edges against
rinda_sh's fine gate and rinda_dac's code delay (DAC notes, Sample gate against the next
code). The other outputs keep the 10 ns bound.

The script takes slack from the flow's metrics after RCX extraction
(``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` in ``6_report.json``, the
worst of both corners with the derate). ``violations`` adds the markers of the router's
DRC report (``5_route_drc.rpt``) to the nets of the last antenna check in the route log. A
missing report or line stops the script with no figure.

=========================  ==============  ====================================================
figure                     value           worst path
=========================  ==============  ====================================================
setup_slack_ns             0.386           slow: samp[1] from its open toggle, rising edge to
                                           its 4 ns bound, 3.61 ns
hold_slack_ns              0.192           fast: the reset synchroniser, rst_s1 to rrst_n
violations                 0               0 DRC markers, 0 antenna
=========================  ==============  ====================================================

These come from ``bash flow/run_flow.sh`` (routed layout with RCX parasitics), 160 s wall
and 214 s CPU on 2 cores; the README's table gives the CI run's. The block has 138
flip-flops and 8,668 um2 of cells on a 19,680 um2 die. An OpenSTA session on the final
netlist and SPEF with the derate put samp's latest arrival at 3.61 ns (slow) and the dac
lines' earliest at 0.82 ns (fast) after their edges.

Design failures
---------------

* The falling-edge output delays were lost: the SDC set the rising-edge minimum after the
  falling-edge maximum without ``-add_delay``, and OpenSTA dropped the falling-edge
  maximum, so openings from rising edges were timed against the next rising edge only.
  Fix: both rising-edge delays first, the falling-edge ones with ``-add_delay``. The
  written ``6_final.sdc`` now holds all four.
* 143 hold buffers (about 14% of the cell area) came from a 0.25 ns clock uncertainty, which
  OpenSTA applies to hold checks as well, with a 0.2 ns hold margin. Fix: no uncertainty
  (the 5% derate is the margin) and a 0.1 ns repair margin. No hold buffer is left.
* The bench's first version passed a copy of the RTL that accepted a load in ARM. The
  line started there was restarted by the first real load before its b slots. Fix: the
  bench waits a whole line after READY before its first load and checks that nothing
  moved.
