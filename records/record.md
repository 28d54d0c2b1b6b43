# Model records

Written by scripts/model_records.py (`make records`) from the model, with parameters from the model
bench's block runs at each corner (core, array and chopper extracted). These are model figures, not
transistor figures. Every point that misses a limit of the specification is listed under Misses.

| Corner | Code | Gain (dB) | Largest step (dB) | Range (dB) | THD at 2 mVpp (dB) | Flatness 0.5 to 150 Hz (dB) | Noise (uVrms) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 47.88 | 0.60 | 6.53 | -69.6 | 0.007 | 1.89 |
| ss_cold | 10 | 47.88 | 0.74 | 7.23 | -65.5 | 0.006 | 1.86 |
| ff_hot | 7 | 47.82 | 0.60 | 6.12 | -74.2 | 0.007 | 1.97 |

## Misses

None.

The model's THD holds only the varactors' charge-curve distortion, with the track level held at
the code's level. It leaves out the OTA output common mode that reaches the track level, so it
is not an estimate of the channel's THD, which comes from the trim bench and make thd-curve.
