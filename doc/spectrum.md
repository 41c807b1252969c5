# Spectrum on the model

Written by scripts/model_records.py from the block runs of the sign-off run of the clean-clone CI run at commit 7070555 (signoff run signoff/adc.toml, extracted arrays). A -1 dBFS sine of 655 cycles in 65536 samples at 1 MS/s (9.995 kHz), after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | SNDR (dB) | SFDR (dB) | ENOB (bits) |
|---|---|---|---|
| tt | 59.05 | 71.28 | 9.52 |
| ss_cold | 59.35 | 69.22 | 9.57 |
| ff_hot | 58.73 | 72.72 | 9.46 |
