# Model records

Written by scripts/model_records.py (`make records`) from the model, with parameters from the model
bench's block runs at each corner (core, array and chopper extracted). These are model figures, not
transistor figures. Every point that misses a limit of the specification is listed under Misses.

| Corner | Code | Gain (dB) | Largest step (dB) | Range (dB) | THD at 2 mVpp (dB) | Flatness 0.5 to 150 Hz (dB) | Noise (uVrms) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 48.18 | 0.59 | 6.80 | -68.8 | 0.007 | 1.90 |
| ss_cold | 9 | 47.85 | 0.67 | 6.93 | -73.0 | 0.006 | 1.86 |
| ff_hot | 8 | 48.13 | 0.62 | 6.65 | -72.8 | 0.007 | 1.98 |

## Misses

None.

The model's THD holds only the varactors' charge-curve distortion, with the track level held at
the code's level. It leaves out the OTA output common mode that reaches the track level, so it
is not an estimate of the channel's THD, which comes from the trim bench and make thd-curve.
