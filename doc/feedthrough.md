# Carrier and modulation feedthrough over mismatch

The whole circuit on transistors (dtm_core extracted, the other blocks schematic) calibrates, then takes a 200 mV-peak 200 kHz carrier on V1 and a 200 mV-peak 10 kHz modulation on V2. The output's tones at 200 kHz (carrier) and 10 kHz (modulation) are given against the larger sideband, at 190 or 210 kHz, over one 100 us period from 60 us. Each sample is a fixed-seed mismatch draw. The record is written by `make feedthrough`, which runs

    signoff sim char/feedthrough.toml feedthrough --corner tt_1v80_27c --samples 10 -j 8

| Sample | Carrier (mV) | Carrier (dBc) | Modulation (mV) | Modulation (dBc) | Sideband (mV) |
|---|---|---|---|---|---|
| 1 | 8.967 | -27.13 | 1.257 | -44.2 | 203.9 |
| 2 | 2.753 | -37.44 | 3.903 | -34.41 | 205.1 |
| 3 | 2.965 | -36.57 | 2.029 | -39.86 | 199.7 |
| 4 | 0.06445 | -69.34 | 4.035 | -33.41 | 188.9 |
| 5 | 4.095 | -33.87 | 3.633 | -34.91 | 202.2 |
| 6 | 3.511 | -35.22 | 1.321 | -43.71 | 202.6 |
| 7 | 3.86 | -34.11 | 7.535 | -28.3 | 195.9 |
| 8 | 1.022 | -45.92 | 7.309 | -28.83 | 201.9 |
| 9 | 2.062 | -39.35 | 0.1003 | -65.62 | 191.5 |
| 10 | 5.552 | -31.03 | 4.235 | -33.38 | 197.6 |

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Carrier (dBc) | -39.0 | 11.8 | -27.1 |
| Modulation (dBc) | -38.7 | 10.9 | -28.3 |

## At a 1 MHz carrier

The bench am1m takes a 200 mV-peak 1 MHz carrier on V1 and a 200 mV-peak 50 kHz modulation on V2 after DONE, over two 20 us periods from 60 us. The lines are given against the mean of the two sidebands at 950 and 1050 kHz. The largest line is the largest up to 3 MHz other than the sidebands and DC, the figure of the row am_spur. The same ten samples are run by

    signoff sim char/feedthrough.toml am1m --corner tt_1v80_27c --samples 10 -j 8

| Sample | Carrier (dBc) | 2 MHz (dBc) | Largest line (dBc) | At (kHz) | Sideband (mV) |
|---|---|---|---|---|---|
| 1 | -27.2 | -40.66 | -27.2 | 1000 | 186.4 |
| 2 | -37.38 | -45.4 | -33.72 | 50 | 187.7 |
| 3 | -36.47 | -46.68 | -36.47 | 1000 | 182 |
| 4 | -56.07 | -45.08 | -32.68 | 50 | 173.4 |
| 5 | -33.88 | -44.52 | -33.88 | 1000 | 184.1 |
| 6 | -35.24 | -48.09 | -35.24 | 1000 | 184.7 |
| 7 | -34.23 | -45.39 | -27.57 | 50 | 179.2 |
| 8 | -45.71 | -43.91 | -28.13 | 50 | 185 |
| 9 | -39.14 | -44.43 | -39.14 | 1000 | 175.1 |
| 10 | -31.1 | -44.89 | -31.1 | 1000 | 181.2 |

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Carrier (dBc) | -37.6 | 8.1 | -27.2 |
| 2 MHz (dBc) | -44.9 | 1.9 | -40.7 |
| Largest line (dBc) | -32.5 | 4.0 | -27.2 |
