RINDA design notes
==================

Each design failure met while building the slice, with its cause and fix, and what was
run. The sections that follow cover the sequencer and level shifter, the buffer, the DAC
with the sample gate and bias, the corner benches, the real-number model, the sequencer's
bench and flow, the drawn buffer and the crossings.
Figures in the numbered items below come from the schematic before the buffer was drawn;
later sections say for each figure whether the buffer was extracted.

Bias, sample-and-hold, slice and benches
----------------------------------------

1. **Bias current +66% at ff_hot, and its two lines 40% apart.** The first rinda_bias
   was a beta multiplier (I = 2(1-1/sqrt K)^2/(k' W/L R^2)): its current goes as
   1/(mu R^2), so hot (lower mu) and low resistors (ff_hot) raise it together; the
   vbn line also differed from vbp through its mirror's Vds. Seen in ``bench/bias.sp``
   (5.4 / 4.3 / 9.3 uA at tt / ss_cold / ff_hot) and in the buffer's class-AB current at
   ff_hot (notes_buf). Fix: a threshold-referenced loop, I = Vgs(MA)/R_S, MA wide so
   Vgs sits near threshold; threshold and poly resistance fall together with
   temperature. Now 4.9 / 5.7 / 4.8 uA (vbn line) at tt / ss_cold / ff_hot and 4.4 /
   6.3 uA at ss/105 C and ff/-40 C (``bias`` bench, ``--at temp=``).
2. **A bias-resistor length with no model bin.** A 5 V pMOS of W = 1 um and L = 40 um
   stopped ngspice ("could not find a valid modelname"). Cause: the kit's bins at the
   W = 1 um edge. Fix: the start-up inverter's weak pull-up is two L = 20 um devices in
   series.
3. **The start-up kick stayed on.** With a weak pull-up of one L = 20 um device and a
   W = 2 um sense device, the start-up inverter's output sat part-way up and its
   pull-down kept injecting current (the bias current did not fall with R). Fix: two
   series pull-ups and a W = 8 um sense device; the kick node sits at 14 mV when running.
4. **Sample-gate wells forward biased by 0.9 V during a VDDA ramp.** With the switch and
   dummy pMOS n-wells on the filtered rail, the rail lags VDDA by its 16 us time constant
   while the DAC (references held) drives dac_out, so dac_out and hold stood 0.89 to
   0.94 V above their well (``startup`` bench, tt). Fix:
   those n-wells on VREFH, above any voltage the DAC can give; the filtered rail keeps
   only the drivers' pull-ups. ramp_fwd_mv is now 0.
5. **The filtered rail's own droop.** A 1.6 Mohm rail feeding the drivers would sag by
   their switching charge. Fix: a bypass pMOS gated with
   the main pMOS ties the rail to VDDA while sampling. Scratch run at ss, 105 C, 4.5 V,
   line-rate sampling for 30 us from an empty rail: lowest rail 4.443 V (57 mV under
   VDDA) once sampling runs, droop of a held 4.196 V 0.15 mV over a hold.
6. **Sample-gate dummy size.** A pMOS dummy of W = 1.2 um instead of 0.8 um turned the
   code-1023 pedestal from +0.87 mV to -3.2 mV at tt (the dummy's gate overlap swings the
   whole VDDA). Kept at half size (0.8 um); pedestal over tt, ss_cold, ff_hot and
   ss/105 C/4.5 V at codes 0, 512, 1023: -0.01 to +1.46 mV (worst: 1023, ss/105 C/4.5 V),
   against the 1.5 mV budget, with the DAC stood in by 2 kohm (the real DAC's output
   gives more: item 12).
7. **Dummies turned on too soon.** One inverter after its device, each dummy came on
   0.3 to 0.45 ns after its device turned off, against the 1 ns of the plan. Fix: three
   stages of L = 3 um inverters: 1.1 to 2.1 ns over the corners run.
8. **Spiky probe currents.** The current of a 0 V source in series with a bench mirror
   showed nanosecond spikes of up to 18 times its value at time-step changes, which the
   5%-band settling measure took for unsettled current (t_bias 2.4 us while the gate
   voltages were still to 20 uV). Fix: the benches read the drain current of a device
   (``@m...[id]``), not a source current.
9. **The chain bench sampled an unsettled DAC.** Sampling 1 us after enable read 9.6 mV
   high at tt (the DAC's compensation loop settles more slowly). The slice gives the DAC
   at least the 2 us of ARM before the first line. Fix: the chain bench samples at 3 us.
10. **The first slice run read a wrong line 4.** The co-simulation's compiled pattern and
    the post script's case file disagreed on line 4 (function error 3.8 V). Fix: the
    wrapper reads the same case file (``tests/cases/slice_lines.txt``) as the post script.
11. **The slice bench's wake was the best case.** The first wrapper loaded a line as
    soon as READY rose. Fix: a free-running line timer from reset, and ``en`` at 1.49 us
    so that READY comes one clock after a load: the first line waits a whole line, the
    worst wake of the plan.
12. **Sample-gate pedestal 2.8 mV at code 768 (tt, 105 C) in the dacstep bench.** With
    the plan's 1/10-size fine gate, its on-resistance times C_H (about 15 to 20 ns at
    3.2 V, hot) was as long as the 17 ns it waits after the main gate, so about a third of
    the main gate's charge stayed on the node. Fix: fine gate 1/5 size (nMOS W 1.6, pMOS
    W 3.2) with half-size dummies, and its delay 17 -> 19.4 ns (R_d 108 -> 130 um); the
    last dummy is on by 22.6 to 23.9 ns after samp falls (scratch, ss/-40 C, ss/105 C,
    ff/105 C, tt), before the next code reaches dac_out (25 ns plus the shifter and
    driver delays). dacstep pedestal_mv, worst over its codes: tt 0.86 / 1.46 mV (-40 /
    105 C), ff_hot 1.17 / 1.35, ss_cold 1.13 / 1.94: the slow-hot crossing still missed
    the 1.5 mV budget, which the main-gate dummies later closed (DAC notes, item 11).
13. **The bias could stay half on while asleep.** With en low, MA is off and its drain
    nd floated up on P2's leakage, turning MB on, which pulled vbp down against its
    W = 1 um clamp (a DC operating point of the DAC's bench found vbp at 4.41 V and about
    98 uA from VDDA). Fix: a clamp of nd to VSS while disabled (XMoffd). The sleep bench
    (a transient) reads 0.20 uA at ff_hot with it.

.. include:: notes_seq.rst

.. include:: notes_buf.rst

.. include:: notes_dac.rst

.. include:: notes_benches.rst

.. include:: notes_model.rst

.. include:: notes_logic.rst

.. include:: layout.rst

.. include:: crossings.rst
