# trim_range: 31 steps over each sample's own offset

The project row trim_range asks that 31 steps of the trim DAC cover at least 1.5 times each sample's
untrimmed offset, at 27 C with the process and supply of tt, slow_cold and fast_hot. The project row
trim_step holds every step under 0.5 mV. With the five cells extracted, the cells' own devices draw their
own mismatch, and sample 5 has an untrimmed offset of 7.90 mV at every corner. At fast_hot its step is
0.356 mV, so 31 steps cover it 1.398 times (`signoff run signoff/damtrim.toml`, trim). offset_trimmed,
the specification's row, is met on that sample (0.080 mV) and on every other. Before the trim DAC's
kick gained two devices for its hysteresis, the DAC's extracted devices were numbered otherwise and
drew other mismatch, and the same sample read 0.361 mV and 1.415 times.

Each attempt below ran the trim bench at fast_hot and slow_cold on all 30 samples, with every cell
extracted but the trim DAC, whose schematic was changed in a scratch copy (`signoff sim` on a scratch
configuration that lists the other four layouts). Sample 5 keeps its offset there, because it comes
from the ota.

| attempt | what was tried | trim_range, least (fast_hot) | trim_step, most (slow_cold) | why it fell short |
|---|---|---|---|---|
| 0 | the unit diode at 61 fingers, as built | 1.380 | 0.467 mV | sample 5 at fast_hot |
| 1 | 58 fingers, a step 5 % larger | 1.446 | 0.491 mV | still short at fast_hot |
| 2 | 55 fingers, a step 11 % larger | 1.520 | 0.516 mV, 13 samples over | trim_step missed at slow_cold |

## Why the two rows can't both hold

The step is dv over a fixed ratio of units, and dv is Ib times rppd, whose sheet resistance spreads the
step by a factor of 1.43 from fast_hot to slow_cold on the same sample. Covering 7.90 mV 1.5 times at
fast_hot needs a step of 0.382 mV there, and then 0.547 mV at slow_cold, above the 0.5 mV of trim_step.
The DAC has 31 steps by the specification, and the circuits are frozen, so the row stands unmet in
signoff/pending with its best figure. The sample lies about 2.5 sigma out on the 3.1 mV sigma of these
draws.
