# Linearity on the model

Written by scripts/model_records.py from the block runs of the clean-clone CI run at 0fe7e9e. A ramp of 1024 points a code over 0 to 1.2 V, after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | DNL (LSB) | INL (LSB) | missing codes | codes |
|---|---|---|---|---|
| tt | -0.164 to +0.208 | -0.166 to +0.495 | 0 | 4 to 991 |
| ss_cold | -0.119 to +0.089 | -0.372 to +0.111 | 0 | 4 to 974 |
| ff_hot | -0.352 to +0.318 | -0.203 to +0.714 | 0 | 4 to 1010 |
