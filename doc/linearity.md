# Linearity on the model

Written by scripts/model_records.py from the block runs of the clean-clone CI run at ed2ee38. A ramp of 1024 points a code over 0 to 1.2 V, after the model's own trim, at the nominal sample of each corner. The figures come from the model.

| corner | DNL (LSB) | INL (LSB) | missing codes | codes |
|---|---|---|---|---|
| tt | -0.149 to +0.192 | -0.122 to +0.534 | 0 | 4 to 987 |
| ss_cold | -0.175 to +0.213 | -0.518 to +0.153 | 0 | 4 to 974 |
| ff_hot | -0.394 to +0.169 | -0.118 to +0.526 | 0 | 4 to 1005 |
