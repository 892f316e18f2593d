# Carrier and modulation feedthrough over mismatch

The whole circuit on transistors (dtm_core extracted, the other blocks schematic) calibrates, then takes a 200 mV-peak 200 kHz carrier on V1 and a 200 mV-peak 10 kHz modulation on V2. The output's tones at 200 kHz (carrier) and 10 kHz (modulation) are given against the larger sideband, at 190 or 210 kHz, over one 100 us period from 60 us. Each sample is a fixed-seed mismatch draw. The record is written by `make feedthrough`, which runs

    signoff sim char/feedthrough.toml feedthrough --corner tt_1v80_27c --samples 10 -j 3

| Sample | Carrier (mV) | Carrier (dBc) | Modulation (mV) | Modulation (dBc) | Sideband (mV) |
|---|---|---|---|---|---|
| 1 | 4.753 | -32.58 | 4.771 | -32.55 | 202.4 |
| 2 | 0.6045 | -50.71 | 0.2487 | -58.42 | 207.3 |
| 3 | 4.861 | -32.2 | 2.045 | -39.72 | 197.9 |
| 4 | 2.492 | -37.69 | 3.761 | -34.12 | 191 |
| 5 | 0.9736 | -46.26 | 3.467 | -35.22 | 200.1 |
| 6 | 6.857 | -29.16 | 1.66 | -41.48 | 196.8 |
| 7 | 0.881 | -46.78 | 2.133 | -39.1 | 192.2 |
| 8 | 3.413 | -35.45 | 3.215 | -35.97 | 202.2 |
| 9 | 6.097 | -29.96 | 0.1162 | -64.36 | 191.9 |
| 10 | 4.434 | -33.05 | 0.05188 | -71.69 | 199.3 |

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Carrier (dBc) | -37.4 | 7.7 | -29.2 |
| Modulation (dBc) | -45.3 | 14.1 | -32.6 |

## At a 1 MHz carrier

The bench am1m takes a 200 mV-peak 1 MHz carrier on V1 and a 200 mV-peak 50 kHz modulation on V2 after DONE, over two 20 us periods from 60 us. The lines are given against the mean of the two sidebands at 950 and 1050 kHz. The largest line is the largest up to 3 MHz other than the sidebands and DC, the figure of the row am_spur. The same ten samples are run by

    signoff sim char/feedthrough.toml am1m --corner tt_1v80_27c --samples 10 -j 3

| Sample | Carrier (dBc) | 2 MHz (dBc) | Largest line (dBc) | At (kHz) | Sideband (mV) |
|---|---|---|---|---|---|
| 1 | -32.65 | -40.48 | -31.94 | 50 | 187.8 |
| 2 | -49.98 | -41.52 | -41.52 | 2000 | 188.8 |
| 3 | -32.25 | -43.44 | -32.25 | 1000 | 182.1 |
| 4 | -37.31 | -44.08 | -33.44 | 50 | 175.1 |
| 5 | -46.46 | -47.28 | -34.48 | 50 | 182.9 |
| 6 | -29.17 | -48.2 | -29.17 | 1000 | 181 |
| 7 | -46.03 | -42.14 | -38.45 | 50 | 177.1 |
| 8 | -35.54 | -40.88 | -35.24 | 50 | 185.2 |
| 9 | -29.98 | -42.72 | -29.98 | 1000 | 177.1 |
| 10 | -33.07 | -44.36 | -33.07 | 1000 | 181.7 |

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Carrier (dBc) | -37.2 | 7.5 | -29.2 |
| 2 MHz (dBc) | -43.5 | 2.6 | -40.5 |
| Largest line (dBc) | -34.0 | 3.7 | -29.2 |
