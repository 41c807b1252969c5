# Linearity on the model

Written by scripts/model_records.py from the block runs of the sign-off run of the clean-clone CI run at commit 7070555 (signoff run signoff/adc.toml, extracted arrays). A ramp of 1024 points a code over 0 to 1.2 V, after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | DNL (LSB) | INL (LSB) | missing codes | codes |
|---|---|---|---|---|
| tt | -0.239 to +0.205 | -0.097 to +0.653 | 0 | 3 to 991 |
| ss_cold | -0.114 to +0.073 | -0.501 to +0.066 | 0 | 3 to 974 |
| ff_hot | -0.181 to +0.073 | -0.024 to +0.519 | 0 | 4 to 1015 |
