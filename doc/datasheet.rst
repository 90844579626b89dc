RINDA column-driver slice
=========================

RINDA is a 10-bit, eight-column AMOLED column-driver slice in SKY130 for an automotive
cluster-display driver chip. One two-stage resistor-string DAC and four class-AB buffers
are shared in time among the eight panel columns. The DAC serves the columns one after
another in eight 100 ns slots of each 5.45 us line, and each buffer drives two columns in
turn through its own two output switches. A 1.8 V sequencer written in SystemVerilog
latches the eight codes of a line, runs the slots and sets the wake and sleep phases.
The references come from outside, and there is no trim, so every error in this document
is untrimmed.

Block diagram
-------------

::

    code[79:0] load en rst_n clk  (1.8 V)                        ready
           |                                                      ^
     rinda_seq    hold latch, line schedule, wake and sleep phases
           |  dac[9:0] samp[3:0] out_a[3:0] out_b[3:0] ref_en buf_en bias_en
     25 x rinda_ls    1.8 V to VDDA level shifters, true and complement
           |                       |                           |
     rinda_bias              rinda_dac                    4 x rinda_buf
     bias lines vbn, vbp     code delay, 20 RC lines      inp <- hold k
     start-up, power-down    VREFH, VREFL, 64 x R         class-AB, Miller
                             6-bit ROM -> VH, VL          out_a k -> col(2k-1)
                             16 x R sub-string            out_b k -> col(2k)
                             4-bit ROM -> dac_out
                                    |
                             4 x rinda_sh  sample gate and 0.5 pF hold
                                    capacitor -> hold k

The sample gate of buffer k takes the DAC's output during the slot of either of its two
columns and holds it while the buffer drives the column. The buffer with its two output
switches is the drawn core. Every other block is a schematic of hand-written SPICE on the
kit's g5v0d10v5 and 1.8 V devices.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - pin
     - direction
     - domain
     - function
   * - clk
     - input
     - VDDD
     - 20 MHz clock. Openings of switches fall on its rising edges, closings and code
       changes on its falling edges.
   * - rst_n
     - input
     - VDDD
     - Reset, active low. It asserts asynchronously and is released through a two-flop
       synchroniser. It clears every register, and the slice leaves reset asleep.
   * - en
     - input
     - VDDD
     - Enable, asynchronous (two-flop synchroniser). High wakes the slice, low puts it
       to sleep.
   * - load
     - input
     - VDDD
     - Line strobe, synchronous to clk. A rising edge of clk that sees it high while
       ready is high latches code and starts a line.
   * - code[79:0]
     - input
     - VDDD
     - Eight 10-bit codes, synchronous to clk. Column c takes code[10c-1:10c-10].
   * - ready
     - output
     - VDDD
     - High once the wake phases are over. A load before ready is ignored.
   * - col1 to col8
     - output
     - VDDA
     - Column outputs, each for a 6.5 kohm, 35 pF panel column. Buffer k drives col(2k-1)
       through out_a k and col(2k) through out_b k.
   * - vrefh
     - input
     - VDDA
     - Upper reference, 4.2 V. The DAC's string current flows in at this pin.
   * - vrefl
     - input
     - VDDA
     - Lower reference, 0.3 V.
   * - vdda
     - supply
     - VDDA
     - Analog supply, 4.5 to 5.5 V.
   * - vddd
     - supply
     - VDDD
     - Logic supply, 1.62 to 1.98 V, for the sequencer's cells and the level shifters'
       input side.
   * - vss
     - ground
     - both
     - Common ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - parameter
     - min
     - typ
     - max
     - unit
   * - VDDA
     - 4.5
     - 5.0
     - 5.5
     - V
   * - VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 105
     - C
   * - VREFL
     -
     - 0.3
     -
     - V
   * - VREFH
     -
     - 4.2
     -
     - V
   * - clock frequency
     -
     - 20
     -
     - MHz
   * - clock high time (duty cycle 48 to 52%)
     - 24
     - 25
     - 26
     - ns
   * - line period (109 clocks)
     - 5.45
     -
     -
     - us
   * - column load, far end (ten-section RC ladder)
     -
     - 6.5 / 35
     -
     - kohm / pF

VDDD must be present whenever VDDA is. It comes up first and goes down last, because
without it the level shifters draw current from VDDA.

One LSB is (VREFH - VREFL) / 1024 = 3.81 mV, and code n ideally gives VREFL + n LSB at
the far end of its column. Each reference was fed through 2 ohm during characterisation.

The slice is characterised at three corners, each of which sets process, supplies,
temperature and the kit's resistor and capacitor corners together.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDDA (V)
     - VDDD (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - tt
     - 5.0
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 4.5
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 5.5
     - 1.98
     - 105
     - low

Line schedule
-------------

A line starts on the rising edge of clk that takes ``load`` (edge 0) and lasts 109
clocks. Rising edge n falls at n x 50 ns from the line's start and falling edge n + 0.5
at (n + 0.5) x 50 ns. In each slot the code of one column is put on the DAC, and its
sample gate and output switch close on the same falling edge. The sample gate opens
1.5 clocks later, 0.5 clock before the next code reaches the DAC, which leaves a 75 ns
sampling window. Slots a_1 to a_4 serve the odd columns and slots b_1 to b_4 the even
ones. The times are for a 50% duty cycle; the window is shown for a clock high time of 24
to 26 ns (Operating conditions), over which it is 74 to 76 ns and the sample gate is fully
open before the next code moves the DAC's output.

.. list-table::
   :header-rows: 1
   :widths: 10 60 14 16

   * - slot
     - event
     - clock edge
     - time (ns)
   * -
     - load taken, every closed samp and out_a opens, out_b1 opens
     - rising 0
     - 0
   * - a_1
     - dac takes column 1's code, samp1 and out_a1 close
     - falling 0.5
     - 25
   * - a_1
     - samp1 opens, out_b2 opens
     - rising 2
     - 100
   * - a_2
     - dac takes column 3's code, samp2 and out_a2 close
     - falling 2.5
     - 125
   * - a_2
     - samp2 opens, out_b3 opens
     - rising 4
     - 200
   * - a_3
     - dac takes column 5's code, samp3 and out_a3 close
     - falling 4.5
     - 225
   * - a_3
     - samp3 opens, out_b4 opens
     - rising 6
     - 300
   * - a_4
     - dac takes column 7's code, samp4 and out_a4 close
     - falling 6.5
     - 325
   * - a_4
     - samp4 opens
     - rising 8
     - 400
   * - b_1
     - out_a1 opens
     - rising 51
     - 2550
   * - b_1
     - dac takes column 2's code, samp1 and out_b1 close
     - falling 51.5
     - 2575
   * - b_1
     - samp1 opens, out_a2 opens
     - rising 53
     - 2650
   * - b_2
     - dac takes column 4's code, samp2 and out_b2 close
     - falling 53.5
     - 2675
   * - b_2
     - samp2 opens, out_a3 opens
     - rising 55
     - 2750
   * - b_3
     - dac takes column 6's code, samp3 and out_b3 close
     - falling 55.5
     - 2775
   * - b_3
     - samp3 opens, out_a4 opens
     - rising 57
     - 2850
   * - b_4
     - dac takes column 8's code, samp4 and out_b4 close
     - falling 57.5
     - 2875
   * - b_4
     - samp4 opens
     - rising 59
     - 2950
   * -
     - the line ends, the next load is taken
     - rising 109
     - 5450

An odd column is driven for 50.5 clocks (2.525 us) and then floats until its next slot.
An even column is driven from its slot until 0.5 clock before the next line's slot of its
buffer, 2.875 us when lines follow each other without a gap. The drive row reads each far
end 2.5 us after its switch closes, so the DAC's settling and the buffer's slewing both
count inside it. A load during a line restarts the schedule from edge 0. When no load
follows a line, each buffer keeps driving its even column, the odd columns' switches and
every sample gate stay open, and the DAC keeps column 8's code.

Wake and sleep
--------------

After ``en`` rises and passes its synchroniser, the sequencer raises bias_en, which
starts the bias block. Forty clocks later it raises ref_en and buf_en, which connect the
DAC's string to VREFH and enable the buffers, and forty clocks after that it raises
ready. Ready comes 82 to 83 clocks (4.10 to 4.15 us) after ``en``. The first line can
start on the next ``load``. The wake row is measured from ``en`` rising to the first
column's far end within 10 mV, with the first load missed by almost a whole line.

When ``en`` falls, the first rising edge that sees it low opens every sample gate and
output switch and drops ready. The next rising edge drops bias_en, ref_en and buf_en
together, and the falling edge after that sets the DAC's code to 0. Asleep, the string
current is cut by a pMOS switch at the VREFH end, the bias block and the buffers are off
with their gates at their off rails, and the columns are left floating. The sleep row
counts VDDA, VDDD and both reference currents at ff_hot. The sequencer's own cells are
excluded from it because the benches feed them from a supply of their own.

The bias also starts when VDDA ramps up in 10 us with ``en`` already high and the
references present (startup row). The wake_ramp_end row covers a wake that starts as the
ramp ends, and the ramp rows bound the forward bias of the junctions and the current pushed back into VDDA
during the ramp, awake and asleep. Asleep at ff_hot the DAC's well switch is forward
biased by close to the 300 mV limit (asleep_forward). The current through that junction
stays at about 1.3 nA for a few microseconds, which does no harm.

Electrical characteristics
--------------------------

Every figure in the tables comes from the closing CI run of commit 66f2ee1, which ran
``signoff run signoff/rinda.toml`` and ``signoff run signoff/rinda_buf.toml`` (run folders
build/signoff/rinda and build/signoff/rinda_buf). The tables are generated by
``doc/ds_tables.py`` from each run's values.csv and report.json, and the status of a row is
the sign-off's own verdict.

The source column names the netlist. "Extracted buffer" means that the bench simulated the
drawn buffer's extracted netlist, with every other block as a schematic. "Schematic" means
a bench without the buffer, on schematics only. "Model" is the real-number model, and
"layout" the drawn cell itself. A corner's cell holds the worst figure at that corner
against the limit, with the sweep point that gave it in parentheses. For a limit on both
sides it holds both ends of the figures (the 3-sigma spread for uniformity). "n/a" marks a
corner at which the row is not specified. Stretch rows gate nothing.

The specification's rows are function, drive, settle, wake, gray_inl, gray_monotonic,
gray_dnl, uniformity, rejection, sleep, power, stability, startup, model_agreement, the five
logic rows and core_area. Settle and gray_dnl are stretch rows, and core_area is reported
only. Every other row is the project's own and takes its limit from the design's budgets.

.. include:: datasheet_tables.rst

Curves
------

.. figure:: ds_settling.png

   Far-end error of the slowest rising and the slowest falling full-scale column event of
   lines 2 and 3 at each corner, from the output switch closing. The shaded band is the
   10 mV of the drive row and the dashed line its read at 2.5 us. Each legend entry gives
   the column, the line and the time from which the far end stays in the band. Slice
   bench, extracted buffer, closing CI run of commit 66f2ee1, drawn by ``doc/plots.py``.

The slowest events are on the even columns. There the buffer itself moves full scale,
from its odd column's code to the opposite one, together with the column.

.. figure:: ds_linearity.png

   INL and DNL of the model's held node over the 1024 codes at tt, against the endpoint
   line. The black curve is the sample with the largest \|INL\|, and the shaded band spans
   all samples. The dashed lines are the gray_inl limit (1 LSB) and the gray_dnl stretch
   limit (0.25 LSB). Gray bench, model with parameters from DAC and sample-gate block runs
   of each sample, closing CI run of commit 66f2ee1, drawn by ``doc/plots.py``.

The sawtooth within each group of 16 codes is the sub-string's own mismatch and the end
offsets that the selectors' mismatch current leaves, and the slow bow is the main string's.

.. figure:: ds_rejection.png

   Rejection from VDDA to the far end of a column at code 512, with the sample gate open
   and the hold node tied to its voltage through 1 Gohm, at each corner. The dots are the
   rejection row's figures at 100 kHz. Psrr bench (.ac), extracted buffer, closing CI run
   of commit 66f2ee1, drawn by ``doc/plots.py``.

The curve has a sharp null between 80 and 90 kHz, and the 100 kHz row lies on its flank.
Away from it the rejection is lower. It is 33 to 35 dB at 1 kHz (32.9 dB at ff_hot, under
the row's 34 dB) and falls to 27 to 30 dB between 4 and 5 MHz. Only the 100 kHz figure is
specified, and the ripple row confirms it at ff_hot in a transient with the hold node
truly floating.

Layout
------

.. figure:: rinda_buf_layout.png

   The drawn core, rinda_buf with its two output switches, 164.8 x 348.1 um. Drawn by
   ``make layout-png`` from the GDS that ``make gds`` writes.

Its floor plan, matching and sign-off are described in "rinda_buf layout".

Regenerating the tables and curves
----------------------------------

After a sign-off run, ``make plots`` redraws the curves from build/signoff/rinda and
rewrites the tables from build/signoff/rinda and build/signoff/rinda_buf. Each script
prints the run folder and files it read, and stops with an error on a missing folder,
file or row or on a line it cannot read.

Revision history
----------------

Each revision's figures come from its closing CI run, on a clean clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Commit
     - Change
     - Closing run
   * - 974e1a7
     - First signed-off slice: the drawn buffer of 18,097 um2, the model with a fitted
       first-order column.
     - SIGNOFF PASS on both configurations, 38 minutes of wall time. Drive 5.33 mV
       (ff_hot), model agreement 1.73 mV (ff_hot), rejection 58.2 dB, power 4.73 mW,
       stability 55.3 deg.
   * - 68e77b2
     - Buffer repairs (held node, ordered switch drivers, separate clamp lines) and the
       redrawn buffer of 57,379 um2; agreement read from both directions with early reads.
     - SIGNOFF FAIL on the models configuration (model_agreement 3.352 mV, hold_kick
       1.731 mV, float_step 1.274 mV, two operating-point rows refused as printed), 51
       minutes. Drive 2.95 mV (ff_hot).
   * - 66f2ee1
     - The model's column is the panel's ladder behind a slew-limited buffer and the
       measured switch resistance; agreement judged on settled reads with a row of its own
       for the early reads; the planted DAC fault on a short nominal bench; end-code
       uniformity rows.
     - SIGNOFF OPEN on the models configuration (hold_kick 1.731 mV, float_step
       1.274 mV), 36 minutes. Drive 2.95 mV (ff_hot), model agreement 1.50 mV (ff_hot),
       DAC residue 0.114 mV (ss, 105 C), sequencer setup slack 6.232 ns.
   * - d1b7a50
     - samp held to 4 ns in the sequencer's SDC and a code delay in the DAC, so the sample
       gate is fully open before the next code moves the DAC's output; the model follows
       the code delay; clock high time given as 24 to 26 ns; rejection at the end codes
       stated for one buffer on the bias lines; supply order.
     - See the tables above.
