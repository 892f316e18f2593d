# Carrier and modulation feedthrough over mismatch

The whole circuit on transistors (dtm_core extracted, the other blocks schematic) calibrates, then takes a 200 mV-peak 200 kHz carrier on V1 and a 200 mV-peak 10 kHz modulation on V2. The output's tones at 200 kHz (carrier) and 10 kHz (modulation) are given against the larger sideband, at 190 or 210 kHz, over one 100 us period from 60 us. Each sample is a fixed-seed mismatch draw. The record is written by `make feedthrough`, which runs

    signoff sim char/feedthrough.toml feedthrough --corner tt_1v80_27c --samples 10 -j 1

| Sample | Carrier (mV) | Carrier (dBc) | Modulation (mV) | Modulation (dBc) | Sideband (mV) |
|---|---|---|---|---|---|
| 1 | 4.744 | -32.62 | 4.759 | -32.59 | 202.8 |
| 2 | 0.6058 | -50.68 | 0.2475 | -58.46 | 207.2 |
| 3 | 4.817 | -32.32 | 2.023 | -39.85 | 198.9 |
| 4 | 2.486 | -37.67 | 3.706 | -34.2 | 190.1 |
| 5 | 0.9674 | -46.28 | 3.444 | -35.25 | 199.4 |
| 6 | 6.854 | -29.16 | 1.645 | -41.56 | 196.8 |
| 7 | 0.8913 | -46.7 | 2.083 | -39.32 | 192.7 |
| 8 | 3.38 | -35.49 | 3.173 | -36.03 | 201 |
| 9 | 6.116 | -29.93 | 0.1216 | -63.97 | 191.9 |
| 10 | 4.435 | -33.06 | 0.05042 | -71.94 | 199.4 |

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Carrier (dBc) | -37.4 | 7.7 | -29.2 |
| Modulation (dBc) | -45.3 | 14.1 | -32.6 |
