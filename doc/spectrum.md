# Spectrum on the model

Written by scripts/model_records.py from the block runs of the sign-off run of the clean-clone CI run at commit 982e31a (signoff run signoff/adc.toml, extracted arrays). A -1 dBFS sine of 655 cycles in 65536 samples at 1 MS/s (9.995 kHz), after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | SNDR (dB) | SFDR (dB) | ENOB (bits) |
|---|---|---|---|
| tt | 59.01 | 71.08 | 9.51 |
| ss_cold | 59.34 | 69.11 | 9.57 |
| ff_hot | 58.72 | 72.67 | 9.46 |
