# Records through the model

Written by `python3 -m damtrim.records build/signoff/damtrim.sim.model/spec/model/tt` (`make records`), not by hand, in 100 s. The figures come from the Verilog-A model (model/damtrim.va) with the card that the model bench fitted in that run folder at tt, closed at gain 2 with fbnet's rppd resistors from the kit and 2 pF a side, in ngspice at reltol=1e-6 abstol=1e-15 vntol=1e-9. The DC transfer is also run on the transistors of the same folder (ota extracted), which is cheap. The model's only distortion is its gain compression, a0 / (1 + c2 v^2), with c2 fitted to the transistors' incremental gain at 0.4 V of differential output. It is a cubic term, so it gives the third harmonic alone and rises 12 dB for each doubling of the amplitude, and at 0.8 V it falls short of the transistors, whose gain falls faster near the ends of the swing. The trim search uses the product's code (damtrim.trim) on the model's ideal DAC at the fitted LSB, with offsets drawn from the default in model/offset.vams (seed 1).

## THD at 1 kHz, 16 periods of 4096 points

| figure | 200 mV peak | 400 mV peak | 800 mV peak |
|---|---|---|---|
| thd_dbc | -123.5 | -111.5 | -99.46 |
| hd2_dbc | -220.1 | -214.1 | -208.1 |
| hd3_dbc | -123.5 | -111.5 | -99.46 |
| peak_mv | 198.9 | 397.8 | 795.6 |

## DC transfer, differential input from -0.4 to +0.4 V

| figure | model | transistors |
|---|---|---|
| gain | 1.999 | 1.999 |
| gain_error_pct | -0.03024 | -0.04984 |
| inl_uv | 13.09 | 343.2 |
| inl_ppm | 8.224 | 215.8 |
| span_v | 1.591 | 1.59 |

## Trim search on 1000 draws of the offset

| figure | model |
|---|---|
| draws | 1000 |
| sigma_driver_mv | 2.208 |
| largest_code | 22 |
| residual_mean_mv | 0.09187 |
| residual_p99_mv | 0.1817 |
| residual_max_mv | 0.184 |
| within_pct | 100 |
| lsb_mv | 0.3694 |
