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

Attempt 4 also woke in 0.35 to 0.84 us at the crossings ff_1v08_100, ss_1v08_100, ss_bcs_1v08_m20 and
ff_bcs_1v08_100. Its figure at ff_wcs_1v08_100 stands as the best, and the row is listed in signoff/pending.

## Why za is the limit at ff_wcs_1v08_100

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
