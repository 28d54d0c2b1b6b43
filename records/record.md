# Model records

Written by scripts/model_records.py (`make records`) from the model, with parameters from the model
bench's block runs at each corner (extracted demodulator core). These are model figures, not
transistor figures. Every point that misses a limit of the specification is listed under Misses.

| Corner | Code | Gain (dB) | Largest step (dB) | Range (dB) | THD at 2 mVpp (dB) | Flatness 0.5 to 150 Hz (dB) | Noise (uVrms) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 48.00 | 0.55 | 6.54 | -69.3 | 0.007 | 1.89 |
| ss_cold | 10 | 47.87 | 0.77 | 7.58 | -65.7 | 0.006 | 1.86 |
| ff_hot | 8 | 47.87 | 0.48 | 5.76 | -74.0 | 0.007 | 1.98 |

## Misses

- ff_hot: trim range 5.76 dB, below 6.0 dB

The model's THD holds only the varactors' charge-curve distortion. The transistor THD of the
channel, from the trim bench, is far higher, so this record does not bound it.
