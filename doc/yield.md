# Yield on the model

Written by scripts/yield_record.py from make yield, its samples simulated at 8ec0eba (the commits after it up to e78a353 change only the record's script), at commit e78a353. Each of tt, ss_cold and ff_hot was run with `signoff sim signoff/adc.toml model --corner CORNER --samples 100 --seed 4242`, which gives samples 42420001 to 42420100. The figures come from the behavioural model after its own trim, with parameters from block runs at that corner and sample (extracted arrays, the rest schematic).

| corner | samples | failing | measured | DNL mean (LSB) | DNL sigma | DNL mean + 3 sigma | DNL worst | SNDR mean (dB) | SNDR mean - 3 sigma | SNDR worst | samples with missing codes | most missing codes | offset codes | above 0 | below 79 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 1 | 100 | 0.221 | 0.042 | 0.347 | 0.368 (42420098) | 58.79 | 57.77 | 56.71 (42420098) | 0 | 0 | 45 to 60 | 45 | 19 |
| ss_cold | 100 | 1 | 100 | 0.223 | 0.058 | 0.398 | 0.619 (42420081) | 59.16 | 57.82 | 57.00 (42420081) | 0 | 0 | 45 to 60 | 45 | 19 |
| ff_hot | 100 | 1 | 100 | 0.285 | 0.053 | 0.445 | 0.465 (42420058) | 58.27 | 57.23 | 56.77 (42420098) | 0 | 0 | 42 to 58 | 42 | 21 |

Statistics are taken over the measured samples, and sigma is the sample standard deviation. A worst figure names its sample in parentheses. The offset codes are the lifted trim codes, whose range is 0 to 79.

## Offset trim

The weights are measured at the offset code before the lift of 4 units, so the top of the range is reached there, and the bottom at the lifted code. The room is the distance from the mean to each end of the range, in the offset codes' own sigma.

| corner | mean lifted code | sigma (codes) | room below (sigma) | room above (sigma) | codes used, lifted to unlifted |
|---|---|---|---|---|---|
| tt | 50.7 | 3.15 | 16.1 | 7.7 | 45 to 64 |
| ss_cold | 51.6 | 3.17 | 16.3 | 7.4 | 45 to 64 |
| ff_hot | 49.4 | 3.60 | 13.7 | 7.1 | 42 to 62 |

## Failing samples

A sample fails with a DNL over 0.5 LSB, an SNDR under 57 dB, a missing code, or a trim or model run that failed.

| sample | corner | reason |
|---|---|---|
| 42420081 | ss_cold | DNL 0.619 LSB |
| 42420098 | tt | SNDR 56.71 dB |
| 42420098 | ff_hot | SNDR 56.77 dB |
