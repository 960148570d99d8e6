# pd_wake: the wake within 1 us at every corner and code

The row asks that the differential output come within 1 % of its 400 mV step, with the common mode within
15 mV, no later than 1 us after pd falls, at codes 0, +31 and -31, after 20 us and after 205 us off. Each
attempt below was judged by the pd bench (`signoff sim signoff/damtrim.toml pd`, or `signoff sim
corners/crossings.toml pd` for the crossings) on the schematic, and the figure is the slowest of the six
wakes at a corner. The figures of the extracted ota are in the README.

| attempt | what was tried | tt | slow_cold | fast_hot | ff_wcs_1v08_100 | why it fell short |
|---|---|---|---|---|---|---|
| 0 | the pulls alone, with the trim dac of the issue before (nb on 2720 um2, groups switched on their drains) | 2.66 us | 2.63 us | 2.84 us | | vbp leaves vdd on ib's 1 uA, and nb recharges on the replica's 4 uA while za overshoots |
| 1 | the trim dac resized (nb on 31 um2, groups switched on their gates, a kick on za until it is 19 mV below nb), and a kick on vbp and vcp that ends when a copy of vgn's unit outruns a weak pull-up | 1.10 us | 0.85 us | 1.22 us | | vgn lags vbp, so the kick ended 50 to 80 mV past vbp's level, and vbp crept back on its own 0.25 to 0.3 us time constant while the replica and the dac followed it |
| 2 | the vbp kick ended by a copy of four mb units on vbp against an NMOS pull-down of 0.3/30 um, and sinking about 10 uA | 0.42 us | 0.50 us | 0.26 us | 1.19 us | at 1.08 V the pull-down is weaker and the kick ends 38 mV above vbp's level; za also rests 28 mV above nb there |
| 3 | the pull-down made of 150 um of rhigh, to follow vdd less | 0.90 us | 0.92 us | 0.26 us | 1.30 us | rhigh at wcs gives less current again, and the kick ended early at every corner |
| 4 | three mb units in the copy, with the NMOS pull-down of attempt 2 (kept) | 0.50 us | 0.50 us | 0.30 us | 1.06 us | vbp now lands within 10 mV of its level 0.3 us after waking, and what is left is za, below |
| 5 | hysteresis in the trim dac's kick comparator (kept): the kick starts when za falls 48 to 79 mV below nb and stops within about 6 mV of nb | 0.55 us | 0.45 us | 0.31 us | 0.96 us | met |

Attempt 4 also woke in 0.35 to 0.84 us at the crossings ff_1v08_100, ss_1v08_100, ss_bcs_1v08_m20 and
ff_bcs_1v08_100. Its figure at ff_wcs_1v08_100 stood as the best until attempt 5, which came from the
mend of the kick at rest (below) and meets the row at every corner.

## Why za was the limit at ff_wcs_1v08_100, before attempt 5

At that corner za rests 27.6 mV above nb, where it rests 0.3 mV above nb at fast_hot. The resistors at wcs
raise the gate step, so the replica's difference current is a larger share of its tail (2.56 uA against
3.76 uA in MLB, where fast_hot has 2.11 against 4.07 uA), and the unit diode runs at a higher density than
the loads. The kick on za must end 19 mV below nb, so that it stays off at rest on every mismatch sample
(za less nb reaches -4.8 mV on the samples, and the comparator's threshold has 2.6 mV of sigma). za then
climbs the last 46 mV on the difference current alone. Its line holds the unit diode, the 31 units and
their gate switches, about 1500 um2 of gate, whose capacitance grows as za nears its level and the
units begin to invert. Near 0.1 V the kick raised za at about 4.4 V/us, and in the last 60 mV za climbs
about 9 mV in 100 ns on a net current of about 1.8 uA, which is about 20 pF (a scratch copy of the pd
deck on the schematic with the kick's nodes saved, and the attempt 4 run). The replica's tail settles
with vbp meanwhile, and the output reaches its band about 0.85 us after the kick ends.

A reference that follows za's own rest level would end the kick closer to it. Every node that could give
that level, such as a smaller copy of the unit diode fed at the same density, has the same time constant
as za itself, so it would reach its level no sooner. A smaller threshold margin would leave the kick on at
rest on some parts, which corrupts the trim.

## Attempt 5

With ss transistors and bcs passives za rests 20 to 40 mV below nb, past the single threshold of
attempt 4, so that kick oscillated at rest there (doc/design_notes.md, section Power-down). The mend
gave the comparator hysteresis: while the kick is off, a switch adds a short device to its mirror, so
the kick starts only when za falls 48 to 79 mV below nb (cold to hot), below every rest, and stops
at a mirror ratio of 1.1, about 6 mV below nb (a scratch probe of the comparator on the schematic).
The stop no longer has to keep the kick off at rest, so it ends nearer za's level at
ff_wcs_1v08_100. Stops at ratios of 1.0, 1.1 and 1.2 were tried with every cell extracted (pd at the
corners of CI and at the crossings of the lowest supply), and their slowest wakes were 0.87, 0.87 and
0.88 us, against 0.84, 0.80 and 0.88 us at the corners of CI alone. Ratio 1.1 was kept: 0.52, 0.75,
0.80 and 0.73 us at tt, slow_cold, fast_hot and ff_wcs_1v08_100, and 0.32 to 0.87 us at the four
crossings, the slowest at ss_bcs_1v08_m20. The table's figures for attempt 5 are on the schematic.

