# THD accuracy

The thd row reads about -116 dBc at 400 mV differential peak at the output. To tell the circuit's
distortion from the simulator's floor, the same 1 kHz sine at gain 2 was run at three amplitudes and at
two tolerances, and every record was measured by the thd row's own post step (`python3 -m damtrim.post
thd`, which calls damtrim.measure.harmonic_distortion on one period of 4096 samples, harmonics 2 to 10).

The bench thd_check (benches/thd_check.sp) is the thd deck with its input amplitude as the parameter
amp, run at the configured tolerance. The bench thd_tight (benches/thd_tight.sp) is the same deck with
reltol 1e-6, vntol 1 nV, abstol 10 fA and a tenth of the max step, set by `option` in its control
section. Both print the options after the transient, and every run.log shows the values used (GEAR with
reltol 0.0001 and vntol 1e-06 for thd_check, reltol 1e-06, vntol 1e-09 and abstol 1e-14 for thd_tight).
The tight runs took about 82000 time points against about 8200.

## Results

Every run is at tt on the extracted ota (capacitance only, from build/gds/ota.gds) with the other cells
from their schematics. The amplitude is the measured peak of (outp - outn).

| amplitude | tolerance | thd_dbc | run | netlist |
|---|---|---|---|---|
| 198.9 mV | reltol 1e-4, vntol 1 uV, max step 244 ns | -124.58 | `signoff sim corners/datasheet.toml thd_check --corner tt --at amp=0.05,0.1,0.2 -j 2` | extracted ota |
| 397.8 mV | reltol 1e-4, vntol 1 uV, max step 244 ns | -111.94 | same run | extracted ota |
| 795.2 mV | reltol 1e-4, vntol 1 uV, max step 244 ns | -73.16 | same run | extracted ota |
| 198.9 mV | reltol 1e-6, vntol 1 nV, abstol 10 fA, max step 24.4 ns | -124.58 | `signoff sim corners/datasheet.toml thd_tight --corner tt --at amp=0.05,0.1,0.2 -j 2` | extracted ota |
| 397.8 mV | reltol 1e-6, vntol 1 nV, abstol 10 fA, max step 24.4 ns | -111.94 | same run | extracted ota |
| 795.2 mV | reltol 1e-6, vntol 1 nV, abstol 10 fA, max step 24.4 ns | -73.16 | same run | extracted ota |

The figure is the circuit's distortion and not the simulator's floor. It does not move in the second
decimal when the tolerance is tightened a hundredfold and the step tenfold, while it rises by 12.6 dB
from 200 to 400 mV, close to the 12 dB of a third harmonic, and by 38.8 dB from 400 to 800 mV.

The harmonics of the same thd.txt records, read with damtrim.records.harmonics, show the third
harmonic carrying nearly all of it up to 400 mV (the fifth is 30 dB lower at 400 mV), and the even
harmonics below -140 dBc, because the simulated circuit has no mismatch. At 800 mV each output moves
between 0.05 and 0.85 V, past the output swing of the datasheet, and the fifth and seventh harmonics
rise to -80 and -87 dBc. Between the harmonics the spectrum lies below -200 dBc at both tolerances,
which bounds the numerical floor of these runs.

`make thd-accuracy` reruns both benches (about 17 minutes), and the table is copied from their output.
