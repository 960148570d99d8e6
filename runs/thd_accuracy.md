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
| 198.9 mV | reltol 1e-4, vntol 1 uV, max step 244 ns | -126.81 | `signoff sim corners/datasheet.toml thd_check --corner tt --at amp=0.05,0.1,0.2 -j 2` | extracted ota |
| 397.8 mV | reltol 1e-4, vntol 1 uV, max step 244 ns | -116.14 | same run | extracted ota |
| 795.5 mV | reltol 1e-4, vntol 1 uV, max step 244 ns | -90.77 | same run | extracted ota |
| 198.9 mV | reltol 1e-6, vntol 1 nV, abstol 10 fA, max step 24.4 ns | -126.81 | `signoff sim corners/datasheet.toml thd_tight --corner tt --at amp=0.05,0.1,0.2 -j 2` | extracted ota |
| 397.8 mV | reltol 1e-6, vntol 1 nV, abstol 10 fA, max step 24.4 ns | -116.14 | same run | extracted ota |
| 795.5 mV | reltol 1e-6, vntol 1 nV, abstol 10 fA, max step 24.4 ns | -90.77 | same run | extracted ota |

The figure is the circuit's distortion and not the simulator's floor. It moves by less than 0.01 dB
when the tolerance is tightened a hundredfold and the step tenfold, while it rises by 10.7 dB from 200
to 400 mV, close to the 12 dB of a third harmonic, and by 25.4 dB from 400 to 800 mV.

An FFT of the same thd.txt records, read outside the post step, shows that the third harmonic carries
nearly all of it. The even harmonics stay below -150 dBc because the simulated circuit has no mismatch.
At 800 mV the fifth and seventh harmonics rise to about -98 and -110 dBc, so a harder nonlinearity sets
in at that swing, where each output moves between 0.05 and 0.85 V. Between the harmonics the spectrum lies near -210 dBc at
both tolerances, which bounds the numerical floor of these runs.
