# Spectrum on the model

Written by scripts/model_records.py from the block runs of the clean-clone CI run at 0fe7e9e. A -1 dBFS sine of 655 cycles in 65536 samples at 1 MS/s (9.995 kHz), after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | SNDR (dB) | SFDR (dB) | ENOB (bits) |
|---|---|---|---|
| tt | 59.02 | 73.29 | 9.51 |
| ss_cold | 59.63 | 71.67 | 9.61 |
| ff_hot | 58.32 | 74.47 | 9.40 |
