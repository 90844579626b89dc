Crossings of the ranges
=======================

Each block's shortest bench was run once, outside CI, at the crossings of the specified
ranges that no locked corner covers. The configuration ``bench/crossings.toml`` includes the
project's sign-off configuration and adds two corners, tt_rlow and tt_rhigh (tt, 5.0 V,
27 C, VDDD 1.8 V, with low and with high resistors and capacitors). ``make crossings`` runs
every case below. All figures come from the schematic, except the loop and race benches', which
simulate the drawn buffer as extracted.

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
shped also run at VDDA 4.5 and 5.5 V where only the temperature is set, dacstep at -40
and 105 C where only VDDA is set, and race at -40 and 105 C wherever the temperature is
not set. The race figures below were run at 105 C alone (so its slow, cold, 5.5 V column is
slow, hot, 5.5 V); its runs at -40 C are in the DAC notes (Sample gate against the next
code), the worst 2.76 ns of margin at ss_cold. The command is ``signoff sim bench/crossings.toml BENCH``
with the options above.

Results
-------

Worst figure of each case against its row, met unless marked.

==========  =======  ============  =========  =================  ================  ================  =================
block       bench    figure        slow, hot  slow, cold, 5.5 V  fast, hot, 4.5 V  tt, low passives  tt, high passives
==========  =======  ============  =========  =================  ================  ================  =================
rinda_ls    lsdelay  delay, ns     1.38       1.27               0.96              1.03              1.03
rinda_ls    lsdelay  leakage, nA   1.06       0.06               3.76              0.10              0.10
rinda_bias  bias     vbn, uA       4.19       5.79               4.77              6.03              4.42
rinda_bias  bias     vbp, uA       3.90       5.31               4.74              6.04              4.48
rinda_bias  bias     start, us     0.11       0.06               0.10              0.08              0.08
rinda_buf   loop     PM, deg       57.8       68.4               53.7              55.7              61.0
rinda_sh    shped    pedestal, mV  0.79       1.18               0.77              1.06              0.87
rinda_dac   dacstep  pedestal, mV  0.72       0.64               1.13              0.97              0.62
rinda_dac   dacstep  residue, mV   0.353      0.163              0.014             0.015             0.179
rinda_sh    race     far end, mV   0.95       0.78               1.23              1.03              0.83
rinda_sh    race     margin, ns    3.24       3.78               7.26              7.82              3.60
==========  =======  ============  =========  =================  ================  ================  =================

Every row is met at every crossing. The dacstep and race rows come from the rinda_dac with
its code delay and the SDC that holds samp to 4 ns (DAC notes, Sample gate against the next
code). The shped rows come from the rinda_sh with
the rail bypass held on until after the opening and the fine pMOS dummy at W 1.7 (DAC,
sample gate, level shifter and bias, section Hold droop). With the earlier rinda_sh, shped read 1.27 /
1.63 / 1.04 / 1.58 / 1.34 mV, in the order of the table, and missed 1.5 mV at code 1023 at
slow, cold, 5.5 V and at tt with low passives. The dacstep pedestal read 0.63 / 0.78 / 1.12 /
1.05 / 1.15 mV and the residue 0.121 / 0.059 / 0.077 / 0.014 / 0.038 mV. The pedestal at
fast, hot, 4.5 V, 1.13 mV at 105 C, is the closest figure to its 1.5 mV row, and the
residue at slow, hot, 0.353 mV, the closest to its 0.5 mV.

The bias rows come from the rinda_bias with the cascoded vbn line. The first rinda_bias read
6.49 uA on the vbn line at slow, cold, 5.5 V, because the pMOS copy that feeds the vbn diode
had its drain at about 1 V and gained current with VDDA (DAC, sample gate, level shifter and
bias, section rinda_ls and rinda_bias). Its figures were 4.38 / 6.49 / 4.56 / 5.79 / 4.30 uA
on vbn and 3.76 / 5.20 / 4.52 / 5.77 / 4.29 uA on vbp, in the order of the table. The loop
bench carries its own rinda_bias, and its row was rerun with the cascoded one. It read
57.9 / 66.8 / 53.4 / 55.4 / 60.8 degrees with the first rinda_bias.

With ``as_printed = ["residue_mv"]`` on the dacstep bench, the dac_residue row now prints
its verdict at tt with low passives, where the first run printed none.

The level shifter has no passives, so its two tt cases are equal.

The whole slice, with the drawn buffer extracted, was also run once at the slow-hot
crossing (``signoff sim signoff/rinda.toml slice --corner ss_cold --at temp=105``). Before
the bias lines were decoupled it missed drive with 16.7 mV (buffer notes, item 10). With
the final netlists it reads drive 6.90 mV, settle 1.23 us, function 3.91 mV and wake
10.57 us, all met.
