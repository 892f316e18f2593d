# Behavioural model

The Verilog-A model `model/dtm_mult.va` stands for the calibrated multiplier in a system
simulation. It is continuous time only and reads

    y    = K·v1·v2 + c31·v1³·v2 + c13·v1·v2³ + c51·v1⁵·v2 + c33·v1³·v2³ + a10·v1 + a01·v2 + vos
    yp   = y / (1 + s/(2π·fp))
    VOUT − VREF = yp − knee·softplus((yp − vhigh)/knee) + knee·softplus((vlow − yp)/knee)

where v1 = V(V1P, V1N), v2 = V(V2P, V2N) and softplus(x) = ln(1 + eˣ). The last line clips the
output smoothly at the amplifier's measured swing. Within a few knees of the swing it is the
identity, and beyond the swing it holds the output at vhigh or vlow.

| Terminal | Direction | Meaning |
|---|---|---|
| v1p, v1n | input | V1, differential |
| v2p, v2n | input | V2, differential |
| vout | output | VOUT, driven ideally against vref |
| vref | input | the reference that VOUT is measured against |

| Parameter | Unit | Meaning |
|---|---|---|
| k | 1/V | gain K of the product |
| c31, c13 | 1/V³ | cubic terms in v1³·v2 and v1·v2³ |
| c51, c33 | 1/V⁵ | fifth-order terms in v1⁵·v2 and v1³·v2³ |
| a10, a01 | V/V | linear feedthrough of V1 and V2 |
| vos | V | residual offset after calibration |
| fp | Hz | the amplifier's closed-loop pole |
| vhigh, vlow | V | output swing about VREF |
| knee | V | width of the clip's knee (20 mV) |

Every parameter is an instance parameter, so the fitted values are written on the instance line.

## Using the model

`make model` compiles the model with OpenVAF into `build/model/dtm_mult.osdi`. Load it with
`pre_osdi` in a `.control` block, or list it under `[spice] osdi` in a sign-off configuration,
and instantiate it as

    .model dtm_model dtm_mult
    n1 v1p v1n v2p v2n vout vref dtm_model k=9.951 c31=-2.803 c13=-5.144 c51=-0.0760
    + c33=127.1 a10=0.00666 a01=-0.000459 vos=-0.000298 fp=6.26e6 vhigh=0.845 vlow=-0.887

The values above are those fitted at tt_1v80_27c in the CI run of 2026-12-25. The model holds no common mode, input current,
supply, temperature, noise or calibration: the inputs must stay within the common-mode window of
the circuit and within the fitted ranges (V1 ±600 mV, V2 ±200 mV), and VOUT is valid after
DONE. The polynomial is never valid outside those ranges.

## Fit

The command bench `model` fits the parameters at each corner from the blocks, through the
sign-off tool's header and netlist (dtm_core extracted with its capacitance, the other blocks
from their schematics).

1. dtm_bias, dtm_core and dtm_dac (trim at the reset code 100000, DONE high) are wired as in
   dtm_top. The gates are held in reset for 5 µs at common mode, and V1 and V2 then step through a
   25 × 9 grid, 2 µs a point: V1 over ±600 mV and V2 over ±200 mV, both in 50 mV steps. V1 runs
   past the output's swing (reached near 430 mV at tt_1v80_27c with V2 at 200 mV), so that the
   dynamic-range bench finds its 1 % THD point inside the fit. A DC sweep cannot be used because
   the released gates have no DC path. The core's differential output OUTX − OUTY is fitted
   with a00 + a10·v1 + a01·v2 + a11·v1·v2 + a31·v1³·v2 + a13·v1·v2³ + a51·v1⁵·v2 + a33·v1³·v2³
   by least squares.
2. dtm_ota and dtm_rnet with dtm_bias and a 2 pF load are driven at OUTX and OUTY about the
   core's output common mode. A DC sweep of ±300 mV gives the closed-loop gain A (a straight
   line over the core's output span at the full-scale points, ±200 mV on both inputs) and the
   swing (the extremes of VOUT − VREF). An AC run gives fp, the −3 dB frequency.
3. K = A·a11, c31 = A·a31, c13 = A·a13, c51 = A·a51, c33 = A·a33, a10 = A·a10, a01 = A·a01.
   The whole circuit then runs the four full-scale points (±200 mV, ±200 mV) with the FSM
   calibrating first, and the mean of its four outputs is the model's vos. The blocks alone carry the untrimmed offset, which the
   calibration removes, so vos is taken from the calibrated circuit.
4. The model runs the same four points, and the bench prints `k_error_pct`, the difference of the
   two K as a percentage of the transistors' K. It then runs a 200 mV-peak 200 kHz carrier on V1
   with a 200 mV-peak 10 kHz modulation on V2 and prints `am_spur_dbc`, the largest tone other
   than the two sidebands and DC, against the larger sideband.

Note that the fitted terms are the odd-odd terms only. The grid is symmetric, so the even
terms that the model omits leave the fitted ones unchanged and show in the fit's residual.
The fifth-order terms are needed because the six terms of a cubic fit over ±600 mV bend K at
the full-scale points by 1.2 % (Design failures met, "model fit: a cubic over ±600 mV").
Because V2 spans only ±200 mV, c13 and c33 are not well separated, and only the combination
c13 + c33·v1² is meaningful. K itself is the slope at the origin, so it lies 0.4 to 1.3 % above
the model's K at the four full-scale points.

## Figures

From the model bench of the CI run of 2026-12-25 (`signoff run signoff/multiplier.toml`), dtm_core
extracted and the other blocks schematic. K (transistors) is from the whole circuit, every other
column from the model or its fit.

| Corner | k (1/V) | K, model (1/V) | K, transistors (1/V) | k_error_pct | c31 (1/V³) | c13 (1/V³) | c51 (1/V⁵) | c33 (1/V⁵) | a10 (mV/V) | A | fp (MHz) | Swing (V) | am_spur_dbc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 10.00 | 9.887 | 9.938 | 0.51 | −2.83 | −5.18 | −0.07 | 127.8 | 6.7 | −8.83 | 6.78 | +0.858, −0.889 | −43.4 |
| ss_1v62_0c | 10.08 | 10.04 | 10.09 | 0.47 | −1.97 | −3.60 | −3.51 | 119.5 | 5.9 | −8.96 | 7.20 | +0.779, −0.802 | −44.6 |
| ff_1v98_85c | 9.938 | 9.813 | 9.846 | 0.34 | −3.16 | −3.77 | −0.02 | 95.1 | 7.4 | −8.74 | 5.81 | +0.931, −0.970 | −42.4 |

The limit on `k_error_pct` is 5 % at each corner. The largest residual of the core's fit is
0.75 to 1.14 mV at the core's output (6.5 to 10 mV at VOUT), at V1 = ±600 mV. Within ±200 mV
on both inputs it was 77 to 157 µV, about 0.7 to 1.4 mV at VOUT, in the CI run before the reset
switches were changed to nfet_01v8_lvt (not taken again). At every corner the largest spur of the
model is the carrier at 200 kHz, from a10. a10 is not zero on the nominal circuit, because the
extracted core's wiring is not symmetric between the two halves.

## Dynamic range

The command bench `dynrange` fits the model as above, then takes the output noise from `.noise`
on dtm_bias, dtm_core, dtm_dac, dtm_ota and dtm_rnet with the reset held. The reset switches give
the gates a DC path, and the reset's kT/C, frozen when the switches open, is trimmed with the
offset. Note that the noise of this clocked circuit is an estimate from `.noise`.

The noise is integrated from 10 Hz to 1.5 MHz, the signal bandwidth that the bandwidth row
guarantees from V1 to the output. A dynamic range is stated over the band that the signal
occupies, and a stage that uses the multiplier's output up to 1.5 MHz filters what lies above
it. The pole fp is not used as the band, because it is a property of the amplifier's loop
and not of the signal, and it moves from 5.0 to 7.1 MHz over the corners. The bench also
integrates to 100 MHz, well past the pole, and prints `noise_total_uv` and `dr_total_db`.
Those are the figures for a load that does not filter VOUT. They integrate the computed
spectrum rather than assume a one-pole noise bandwidth of π/2·fp (9.8 MHz at tt_1v80_27c).

The model's THD is then swept with V2 held at 200 mV and a 10 kHz sine on V1, in eight steps up
to the fitted range of ±600 mV. The first step at or above 1 % and the one below it bracket the
1 % point, and the bracket is halved five times (2.3 mV wide at the end) and interpolated in
log THD against log amplitude. The sweep never leaves the fitted range, and where the THD stays
under 1 % up to the range's end, the top amplitude is the range's end. The bench then runs the
top amplitude without the model's clip. If the THD there is under half of 1 %, the swing set the
top amplitude, otherwise the curvature of the transfer set it. It prints which limit set it
(`top_by_thd`, `top_by_range`, `top_by_swing`), `noise_band_mhz` and `dr_db`, the output's rms at
the top amplitude against the noise's rms in the band.

| Corner | Noise to 1.5 MHz (mV rms) | Noise to 100 MHz (mV rms) | Top amplitude (mV) | Set by | THD without the clip (%) | dr_db | dr_total_db |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 1.28 | 2.49 | 435 | curvature (1 % THD point) | 1.05 | 53.7 | 47.9 |
| ss_1v62_0c | 1.21 | 2.39 | 392 | curvature (1 % THD point) | 0.80 | 53.4 | 47.4 |
| ff_1v98_85c | 1.48 | 2.73 | 485 | output swing | 0.38 | 53.2 | 47.9 |

From the dynrange bench of the CI run of 2026-12-25 at tt_1v80_27c and `signoff sim
signoff/multiplier.toml dynrange --corner ss_1v62_0c,ff_1v98_85c --samples 0` of the same day, noise on
the extracted core with the other blocks schematic, THD from the model. The stretch row
(50 dB at tt_1v80_27c) is met in the signal band. With no filter after VOUT it is not, at
47.9 dB. The noise is nearly white up to fp: with the band taken to fp, as the bench did
before, the CI run of 2026-12-25 on the bias before this round's power cut gave 1.95 mV rms at tt_1v80_27c, and the same deck rerun by
hand from 100 kHz gave 1.86 mV. A lower noise therefore needs more current in the core or a
lower pole.

The whole circuit confirms the model's 1 % point. `signoff sim char/datasheet.toml thdamp
--corner tt_1v80_27c --samples 0 --at amp=0.40,0.42,0.44,0.46 -j 3` (extracted core,
2026-12-25) gives a THD of 0.64 %, 0.63 %, 1.10 % and 2.35 %, so the transistors reach 1 % near
436 mV (interpolated) against the model's 435 mV.

The poly resistors of the divider do make noise in this kit's models: `.noise` on dtm_rnet alone
(driven at VOUT, output at TAP) gives 26 nV/√Hz at 10 kHz at tt_1v80_27c, schematic.

## Feedthrough over mismatch

The model's a10 and a01 are fitted on the nominal circuit, so its spur (−43.4 dBc at tt) is the
nominal carrier leak. Squarer mismatch makes the real leaks larger. Over ten fixed-seed mismatch
samples of the whole circuit at tt_1v80_27c, the carrier feedthrough is −39.0 dBc on average
with a worst sample at −27.1 dBc, and the modulation feedthrough is −38.7 dBc on average with
a worst sample at −28.3 dBc. The table of samples is in the record "Carrier and modulation
feedthrough over mismatch", written by `make feedthrough` (outside CI, about 3 minutes on
3 cores).

## What the model holds

| Effect | In the model |
|---|---|
| K, the v1³·v2, v1·v2³, v1⁵·v2 and v1³·v2³ terms | yes, fitted at each corner over V1 ±600 mV and V2 ±200 mV |
| Linear feedthrough a10, a01 | yes, nominal only |
| Residual offset after calibration | yes, nominal only |
| Even terms (v1², v2², v1²·v2², ...) | no, the fit's largest residual is 0.7 to 1.4 mV at VOUT within ±200 mV |
| Amplifier pole | yes, one pole |
| Output swing | yes, clipped smoothly |
| Mismatch, noise, drift in hold | no |
| Common mode, input current, supply, calibration | no |
