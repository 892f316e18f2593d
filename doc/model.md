# Behavioural model

The Verilog-A model `model/dtm_mult.va` stands for the calibrated multiplier in a system
simulation. It is continuous time only and reads

    y    = K·v1·v2 + c31·v1³·v2 + c13·v1·v2³ + a10·v1 + a01·v2 + vos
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
    n1 v1p v1n v2p v2n vout vref dtm_model k=9.889 c31=0.0143 c13=0.0117 a10=0.00635
    + a01=-0.00072 vos=-9.3e-05 fp=3.56e6 vhigh=0.856 vlow=-0.889

The values above are those fitted at tt_1v80_27c. The model holds no common mode, input current,
supply, temperature, noise or calibration: the inputs must stay within the common-mode window of
the circuit, and VOUT is valid after DONE.

## Fit

The command bench `model` fits the parameters at each corner from the blocks, through the
sign-off tool's header and netlist (dtm_core extracted with its capacitance, the other blocks
from their schematics).

1. dtm_bias, dtm_core and dtm_dac (trim at the reset code 100000, DONE high) are wired as in
   dtm_top. The gates are held in reset for 5 µs at common mode, and V1 and V2 then step through a
   9 × 9 grid over ±200 mV, 2 µs a point. A DC sweep cannot be used because the released gates
   have no DC path. The core's differential output OUTX − OUTY is fitted with
   a00 + a10·v1 + a01·v2 + a11·v1·v2 + a31·v1³·v2 + a13·v1·v2³ by least squares.
2. dtm_ota and dtm_rnet with dtm_bias and a 2 pF load are driven at OUTX and OUTY about the
   core's output common mode. A DC sweep of ±300 mV gives the closed-loop gain A (a straight
   line over the core's output span) and the swing (the extremes of VOUT − VREF). An AC run
   gives fp, the −3 dB frequency.
3. K = A·a11, c31 = A·a31, c13 = A·a13, a10 = A·a10, a01 = A·a01. The whole circuit then runs the
   four full-scale points (±200 mV, ±200 mV) with the FSM calibrating first, and the mean of its
   four outputs is the model's vos. The blocks alone carry the untrimmed offset, which the
   calibration removes, so vos is taken from the calibrated circuit.
4. The model runs the same four points, and the bench prints `k_error_pct`, the difference of the
   two K as a percentage of the transistors' K. It then runs a 200 mV-peak 200 kHz carrier on V1
   with a 200 mV-peak 10 kHz modulation on V2 and prints `am_spur_dbc`, the largest tone other
   than the two sidebands and DC, against the larger sideband.

Note that the fitted terms are the odd-odd terms only. The 9 × 9 grid is symmetric, so the even
terms that the model omits leave the fitted ones unchanged and show in the fit's residual.

## Figures

From `signoff sim signoff/multiplier.toml model --corner CORNER --samples 0 -j 1`, dtm_core
extracted and the other blocks schematic. K (transistors) is from the whole circuit, every other
column from the model or its fit.

| Corner | K, model (1/V) | K, transistors (1/V) | k_error_pct | c31 (1/V³) | c13 (1/V³) | a10 (mV/V) | A | fp (MHz) | Swing (V) | am_spur_dbc |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 9.889 | 9.931 | 0.42 | 0.014 | 0.012 | 6.4 | −11.22 | 3.56 | +0.856, −0.889 | −43.9 |
| ss_1v62_0c | 9.973 | 10.03 | 0.52 | −0.221 | −0.224 | 5.7 | −11.39 | 2.58 | +0.776, −0.802 | −44.9 |
| ff_1v98_85c | 9.787 | 9.827 | 0.40 | −1.171 | −1.177 | 7.2 | −11.11 | 3.82 | +0.930, −0.969 | −42.7 |

The limit on `k_error_pct` is 5 % at each corner. The largest residual of the core's fit is
17 to 22 µV at the core's output, about 0.2 mV at VOUT. At every corner the largest spur of the
model is the carrier at 200 kHz, from a10. a10 is not zero on the nominal circuit, because the
extracted core's wiring is not symmetric between the two halves.

## Dynamic range

The command bench `dynrange` fits the model as above, then takes the output noise from `.noise`
on dtm_bias, dtm_core, dtm_dac, dtm_ota and dtm_rnet with the reset held. The reset switches give
the gates a DC path, and the reset's kT/C, frozen when the switches open, is trimmed with the
offset. The noise is integrated from 10 Hz to fp. Note that the noise of this clocked circuit is
an estimate from `.noise`.

The model's THD is then swept with V2 held at 200 mV and a 10 kHz sine on V1 in eight steps up
to the fitted range. The top amplitude is the lowest of three limits: the 1 % THD point, the
fitted range (±200 mV, so the cubic fit is never extrapolated) and the output swing. The bench
prints which of them set it (`top_by_thd`, `top_by_range`, `top_by_swing`) and `dr_db`, the
output's rms at the top amplitude against the noise's rms.

| Corner | Noise to fp (mV rms) | Top amplitude (mV) | Set by | THD at the top (%) | dr_db |
|---|---|---|---|---|---|
| tt_1v80_27c | 1.95 | 200 | fitted range | 0.0015 | 43.2 |
| ss_1v62_0c | 1.64 | 200 | fitted range | 0.022 | 44.7 |
| ff_1v98_85c | 2.36 | 200 | fitted range | 0.12 | 41.4 |

From `signoff sim signoff/multiplier.toml dynrange --corner CORNER --samples 0 -j 1`, noise on
the extracted core with the other blocks schematic, THD from the model. The stretch row
(50 dB at tt_1v80_27c) is not met. The noise is nearly white up to fp: the same noise deck of
the tt_1v80_27c run, rerun by hand with the band starting at 100 kHz, gives 1.86 mV rms of the
1.95 mV. A lower noise therefore needs more current in the core or a lower pole.

The poly resistors of the divider do make noise in this kit's models: `.noise` on dtm_rnet alone
(driven at VOUT, output at TAP) gives 26 nV/√Hz at 10 kHz at tt_1v80_27c, schematic.

## Feedthrough over mismatch

The model's a10 and a01 are fitted on the nominal circuit, so its spur (−43.9 dBc at tt) is the
nominal carrier leak. Squarer mismatch makes the real leaks larger. Over ten fixed-seed mismatch
samples of the whole circuit at tt_1v80_27c, the carrier feedthrough is −39.1 dBc on average
with a worst sample at −30.3 dBc, and the modulation feedthrough is −36.4 dBc on average with
a worst sample at −31.6 dBc. The table of samples is in the record "Carrier and modulation
feedthrough over mismatch", written by `make feedthrough` (outside CI, about 3 minutes on
3 cores).

## What the model holds

| Effect | In the model |
|---|---|
| K, the v1³·v2 and v1·v2³ terms | yes, fitted at each corner over ±200 mV |
| Linear feedthrough a10, a01 | yes, nominal only |
| Residual offset after calibration | yes, nominal only |
| Even terms (v1², v2², v1²·v2², ...) | no, the fit's largest residual is about 0.25 mV at VOUT |
| Amplifier pole | yes, one pole |
| Output swing | yes, clipped smoothly |
| Mismatch, noise, drift in hold | no |
| Common mode, input current, supply, calibration | no |
