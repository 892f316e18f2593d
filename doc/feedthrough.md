# Carrier and modulation feedthrough over mismatch

The whole circuit on transistors (dtm_core extracted, the other blocks schematic) calibrates, then takes a 200 mV-peak 200 kHz carrier on V1 and a 200 mV-peak 10 kHz modulation on V2. The output's tones at 200 kHz (carrier) and 10 kHz (modulation) are given against the larger sideband, at 190 or 210 kHz, over one 100 us period from 60 us. Each sample is a fixed-seed mismatch draw. The record is written by `make feedthrough`, which runs

    signoff sim char/feedthrough.toml feedthrough --corner tt_1v80_27c --samples 10 -j 3

| Sample | Carrier (mV) | Carrier (dBc) | Modulation (mV) | Modulation (dBc) | Sideband (mV) |
|---|---|---|---|---|---|
| 1 | 3.054 | -35.96 | 4.77 | -32.08 | 191.7 |
| 2 | 3.928 | -34.47 | 5.447 | -31.63 | 207.9 |
| 3 | 1.535 | -42.43 | 4.57 | -32.96 | 203.1 |
| 4 | 4.325 | -33.48 | 1.1 | -45.38 | 204.2 |
| 5 | 5.413 | -30.94 | 3.5 | -34.73 | 190.7 |
| 6 | 0.6086 | -50.48 | 2.124 | -39.63 | 203.5 |
| 7 | 3.074 | -37.29 | 5.254 | -32.63 | 225 |
| 8 | 5.863 | -30.32 | 2.59 | -37.41 | 192.3 |
| 9 | 0.6325 | -50.44 | 1.098 | -45.65 | 210.4 |
| 10 | 1.133 | -45.48 | 5.411 | -31.9 | 212.8 |

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Carrier (dBc) | -39.1 | 7.6 | -30.3 |
| Modulation (dBc) | -36.4 | 5.5 | -31.6 |
