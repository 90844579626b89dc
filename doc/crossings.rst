Crossings of the ranges
=======================

Each block's shortest bench was run once, outside CI, at the crossings of the specified
ranges that no locked corner covers. The configuration ``bench/crossings.toml`` includes the
project's sign-off configuration and adds two corners, tt_rlow and tt_rhigh (tt, 5.0 V,
27 C, VDDD 1.8 V, with low and with high resistors and capacitors). ``make crossings`` runs
every case below. All figures come from the schematic, except the loop bench's, which
simulates the drawn buffer as extracted.

=================  ==================================  ============================
crossing           corner and options                  what it stresses
=================  ==================================  ============================
slow, hot          ``--corner ss_cold --at temp=105``  5 V switches, settling
slow, cold, 5.5 V  ``--corner ss_cold --at vdd=5.5``   level shifter (VDDD 1.62 V)
fast, hot, 4.5 V   ``--corner ff_hot --at vdd=4.5``    leakage and headroom
tt, low passives   ``--corner tt_rlow``                passives against transistors
tt, high passives  ``--corner tt_rhigh``               passives against transistors
=================  ==================================  ============================

A row's own ``at`` still applies to the names that the command does not set. So lsdelay and
shped also run at VDDA 4.5 and 5.5 V where only the temperature is set, and dacstep at -40
and 105 C where only VDDA is set. The command is ``signoff sim bench/crossings.toml BENCH``
with the options above.

Results
-------

Worst figure of each case against its row, met unless marked.

==========  =======  ============  =========  =================  ================  ================  =================
block       bench    figure        slow, hot  slow, cold, 5.5 V  fast, hot, 4.5 V  tt, low passives  tt, high passives
==========  =======  ============  =========  =================  ================  ================  =================
rinda_ls    lsdelay  delay, ns     1.38       1.27               0.96              1.03              1.03
rinda_ls    lsdelay  leakage, nA   1.06       0.06               3.76              0.10              0.10
rinda_bias  bias     vbn, uA       4.38       **6.49**           4.56              5.79              4.30
rinda_bias  bias     vbp, uA       3.76       5.20               4.52              5.77              4.29
rinda_bias  bias     start, us     0.09       0.06               0.08              0.06              0.08
rinda_buf   loop     PM, deg       57.9       66.8               53.4              55.4              60.8
rinda_sh    shped    pedestal, mV  1.27       **1.63**           1.04              **1.58**          1.34
rinda_dac   dacstep  pedestal, mV  0.63       0.78               1.12              1.05              1.15
rinda_dac   dacstep  residue, mV   0.121      0.059              0.077             0.014             0.038
==========  =======  ============  =========  =================  ================  ================  =================

Two blocks miss a row at a crossing.

- rinda_bias, slow, cold, VDDA 5.5 V: the vbn line's unit mirror carries 6.49 uA against
  6.25 uA. The line runs high when cold (5.7 uA at ss_cold, 4.5 V), and the rest
  grows with VDDA through the channel-length modulation of the mirror that feeds the vbn
  diode and of the reading mirror, whose drain sits at VDDA. The same line read by a
  mirror with its drain at 1 V carries 6.24 uA (hand run of the bias deck). It is listed,
  not mended.
- rinda_sh, at code 1023 with its 2 kohm source: 1.63 mV at slow, cold, 5.5 V and 1.58 mV
  at tt with low passives (VDDA 4.5 V). The same miss shows at the locked corners (DAC,
  sample gate, level shifter and bias, section Pedestal from a resistive source). With
  the real DAC in front (dacstep) the pedestal meets 1.5 mV at every crossing.

At tt with low passives the dac_residue row printed no verdict: both residues (0.014 and
0.009 mV) are so far under 0.5 mV that signoff took them for a figure without its prefix,
and asks for ``as_printed = ["residue_mv"]`` on the dacstep bench.

The level shifter has no passives, so its two tt cases are equal.
