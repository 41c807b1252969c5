# Linearity on the model

Written by scripts/model_records.py from the block runs of the sign-off run of the clean-clone CI run at commit 982e31a (signoff run signoff/adc.toml, extracted arrays). A ramp of 1024 points a code over 0 to 1.2 V, after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | DNL (LSB) | INL (LSB) | missing codes | codes |
|---|---|---|---|---|
| tt | -0.239 to +0.209 | -0.100 to +0.643 | 0 | 3 to 991 |
| ss_cold | -0.109 to +0.074 | -0.497 to +0.067 | 0 | 3 to 974 |
| ff_hot | -0.178 to +0.073 | -0.021 to +0.549 | 0 | 4 to 1015 |
