# Spectrum on the model

Written by scripts/model_records.py from the block runs of the clean-clone CI run at ed2ee38. A -1 dBFS sine of 655 cycles in 65536 samples at 1 MS/s (9.995 kHz), after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | SNDR (dB) | SFDR (dB) | ENOB (bits) |
|---|---|---|---|
| tt | 58.90 | 69.60 | 9.49 |
| ss_cold | 59.17 | 69.10 | 9.54 |
| ff_hot | 58.55 | 73.04 | 9.43 |
