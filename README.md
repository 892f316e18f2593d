# dewtrim_multiplier

A microwatt four-quadrant analog multiplier IP on SKY130 at 1.8 V:
VOUT − VREF = K·V1·V2 with K = 10 /V, ±400 mV out at ±200 mV in, output offset nulled at each
power-up by a 6-bit trim and a successive-approximation search, under 150 µW. It computes
4·V1·V2 = (V1+V2)² − (V1−V2)² with two square-law squarers of nfet_01v8 pairs whose gates are
quasi-floating behind cap_mim_m3_1 attenuators, reset to a bias VG at power-up, and have no
bleed resistor. The squarers' currents are cross-summed into diode-connected pfet_01v8 loads;
a two-stage Miller differential-difference amplifier with a gain of 11.75 set by a
res_high_po divider drives VOUT. The core is drawn (`layout/dtm_core.tcl`, Magic) and every
sign-off row runs on its extracted netlist.

```
 V1P V1N V2P V2N (differential; at common mode until DONE)
   │                        ┌──────── dtm_bias ◄── IREF (1 µA from the SoC)
   ▼                        │ VG, NB, NBD, NBA, PB, VREF (=VDD/2, 2 pF MIM)
 ┌─────────────────────────┐│
 │ dtm_core                ││ OUTX ─► pair 1 ┐                    VOUT (2 pF)
 │ 4 squarer nFETs behind  │├►      dtm_ota (two-stage Miller     ─────┬──────►
 │ MIM attenuators, reset  ││ OUTY ─► pair 1   differential-difference)│
 │ switches, cross-summing ││   VREFD ─► pair 2 ◄─ TAP ◄─ dtm_rnet ◄────┤ (VOUT/11.75)
 │ mirrors, pfet_01v8      ││                                           ▼
 │ diode loads, I0 sinks   │└─ dtm_dac (6 b + ½-unit, into OUTX/OUTY)  dtm_comp (StrongARM)
 └──────▲─────────▲────────┘                                   VOUT vs VREF → Q
        │RSTG     │TRIM[5:0]                                           │
        └─────────┴──────────── dtm_cal (SystemVerilog SAR FSM) ◄──────┘
                                CLK (1 MHz), RST_N, DONE
```

Leaves are xschem schematics (`xschem/`), the top level is hand-written SPICE
(`spice/dtm_top.spice`) with the kit's sky130_fd_sc_hd buffers and clock gate between the FSM
(`rtl/dtm_cal.sv`, run in ngspice's d_cosim through Icarus) and the analog. Benches are plain
ngspice decks in `benches/`; measurement code is Tcl in `meas/`, tested with tcltest in
`tests/`.

## Use of the IP

| Port | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62–1.98 V; VSS is the substrate |
| V1P, V1N, V2P, V2N | in | V1 = V1P−V1N, V2 = V2P−V2N, ±200 mV full scale, driven balanced about a common mode of 0.3–1.5 V; hold them at common mode from RST_N low until DONE (a DC input during reset is stored and nulled), and recalibrate when the common mode moves (below) |
| VOUT | out | drives 2 pF; the product is VOUT − VREF |
| VREF | out | VDD/2 from the bias string, 2 pF on chip |
| IREF | in | 1 µA into the IP |
| CLK | in | 1 MHz calibration clock; may stop after DONE |
| RST_N | in | low during the supply ramp; each release recalibrates (DONE 28 cycles after the release); release it again at least every 1 ms at 85 °C (below) |
| DONE | out | high once the trim is set |
| RSTG, TRIM5–TRIM0, CMPEN, Q, CLKC | out | observation only: the buffered FSM outputs, the comparator's decision and its gated clock |

The attenuators store the input common mode with the offset, so you can calibrate anywhere
from 0.3 to 1.5 V and get the same K and offset as at 0.9 V. After DONE the common mode must
stay within about ±25 mV of its value at calibration: K stays within ±5 % from 0.875 to 0.925 V
at tt_1v80_27c and from 0.875 to 0.900 V at ss_1v62_0c (`make common-mode` of 2026-12-25, schematic).
**Recalibrate (pulse RST_N) whenever the common mode moves.** Drive each input balanced, each
pin moving by half the signal: the linearity figure assumes that drive, and single-ended drive
gives a linearity error of 14–25 %.

The squarer gates have no DC path once calibrated: junction leakage moves them. **Recalibrate
(pulse RST_N) at least every 1 ms at 85 °C**: the hold bench's stress case (one gate leaking
twice as much as the others, ff_1v98_85c) moves the offset by up to 3.0 mV in 1 ms (the CI run of
2026-12-25, extracted core, worst of ten samples), and K after that millisecond equals K
before it (9.83 /V). The interval at
lower temperature is not characterised yet.

## Set-up and use

This machine's kind has the tools (ngspice 45 with d_cosim, xschem, Icarus, tclsh, the
sky130A kit in `$PDK_ROOT`). Two commands:

    make demo    # the whole circuit at typical, from the supply ramp to the product: prints K,
                 # the offset before and after trim and DONE's cycle, writes build/demo/startup.png
    make test    # the project's test, as CI runs it: netlists and the FSM built from source,
                 # the tcltest suite of meas/, then `signoff run` whole on each configuration

`make demo` takes about a minute and draws its plot with gnuplot. Where gnuplot is missing and
you run as root, it installs the Debian package gnuplot-nox with apt-get first, as CI installs
make and Tcl. Otherwise it stops and names the package.

`make test` needs `signoff`, the project's sign-off tool (`signoff help`): it runs every bench
at the corners of the locked limits and holds each figure to the specification. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands on the pending list `signoff/pending`, which CI prints; the IP is not
signed off while a row stands there.

## Results

Every row of the locked limits and the project's own rows, as the sign-off run judged them.
dtm_core runs on its extracted netlist (capacitance only) in every row, and the other blocks on
their schematics. The tool's status reads "on the schematic" for every row, and holds for every
block but dtm_core, whose netlist in each run (cells.spice of the run's folder) is the
extraction. The run ends **SIGNOFF OPEN**, not signed off: the rows not measured and the
parts not built stand in `signoff/pending`.

<!-- RESULTS: written by signoff/results_table.tcl; rerun it on a new run's spec/table.md -->
Generated by signoff/results_table.tcl from spec/table.md of the CI run of 2026-12-25 (clean clone, empty HOME, `.ci/run`, `signoff run signoff/multiplier.toml`).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| residual output offset after trim, comparator included, inputs at common mode | at least -10 mV, at most 10 mV | -2.0348 mV | ff_1v98_85c | met on the schematic |
| residual output offset after trim over a fixed-seed mismatch run | at least -10 mV, at most 10 mV | -3.6297 mV | tt_1v80_27c sample 6 | met on the schematic |
| output offset before trim, reported over the mismatch run | no limit | -22.992 mV | tt_1v80_27c sample 1 | measured on the schematic (stretch) |
| 1 MHz clock cycles from the start of the 10 us supply ramp to the rise of done | at most 100 cycles | 39 cycles | tt_1v80_27c | met on the schematic |
| K from the four points (+-200 mV, +-200 mV), whole circuit on transistors | at least 9.5 1/V, at most 10.5 1/V | 9.9305 1/V | tt_1v80_27c | met on the schematic |
| K within 3 dB of 10 per volt at every corner, whole circuit on transistors | at least 7.1 1/V, at most 14.1 1/V | 9.8269 1/V | ff_1v98_85c | met on the schematic |
| largest error against the best-fit K*V1*V2 surface over +-200 mV on both inputs, as % of the fitted full scale | at most 3 % | 0.61875 % | ff_1v98_85c | met on the schematic |
| THD with a 100 mV-peak 10 kHz sine on V1 and V2 held at 200 mV, on the extracted core | at most 1.5 % | 0.026264 % | ff_1v98_85c | met on the schematic |
| -3 dB bandwidth from V1 to the output, V2 at 200 mV, on the extracted core | at least 1.5 MHz | 1.8533 MHz | ss_1v62_0c temp=85 | met on the schematic |
| largest shift of K from its 0 C value, at 0, 27 and 85 C, at each process corner and its supply | at least -1 dB, at most 1 dB | -0.11444 dB | tt_1v80_27c | met on the schematic |
| output offset change over 1 ms with the clock stopped after calibration | at least -5 mV, at most 5 mV | -2.872 mV | ff_1v98_85c | met on the schematic |
| output offset change over 1 ms with the clock stopped, over a fixed-seed mismatch run | at least -5 mV, at most 5 mV | -3.0242 mV | ff_1v98_85c sample 7 | met on the schematic |
| supply power after calibration, whole circuit on transistors, from a transient | at most 150 uW | 111.4 uW | tt_1v80_27c | met on the schematic |
| stretch: supply power of 100 uW or less | at most 100 uW | 111.4 uW | tt_1v80_27c | missed on the schematic (stretch) |
| stretch: input dynamic range at 1% THD, from the model, with a noise estimate from .noise | at least 50 dB | — | — | not measured (stretch) |
| phase margin of the two-stage Miller difference amplifier in its loop, driving 2 pF | at least 55 deg | 64.84 deg | ff_1v98_85c | met on the schematic |
| magnitude of the model's K error against the transistors at the same corner | at most 5 % | — | — | not measured |
| largest spur of the model's 200 kHz carrier with 10 kHz modulation | no limit | — | — | not measured (stretch) |
| failed checks of the self-checking bench around the model | at most 0 | — | — | not measured |
| outputs unknown after reset in Icarus | at most 0 | — | — | not measured |
| worst setup slack at the slow and fast corners | at least 0 ns | — | — | not measured |
| worst hold slack at the slow and fast corners | at least 0 ns | — | — | not measured |
| detailed-route violations of the calibration logic | at most 0 | — | — | not measured |
| change of the mean output over 1 ms with V1 = V2 = 200 mV-peak sine, clock stopped after calibration (reset switches must not rectify) | at least -5 mV, at most 5 mV | 0.5609 mV | ff_1v98_85c | met on the schematic |
| largest DNL of the trim DAC at the output over a fixed-seed mismatch run | at most 0.5 LSB | 0.20958 LSB | tt_1v80_27c sample 10 | met on the schematic |
| reach of the trim below the reset code at VOUT, at least 120 mV at every corner | at most -120 mV | -150.28 mV | ss_1v62_0c | met on the schematic |
| reach of the trim above the reset code at VOUT, at least 120 mV at every corner | at least 120 mV | 145.73 mV | ss_1v62_0c | met on the schematic |
| linearity error against the best-fit K*V1*V2 surface after 1 ms of hold with the clock stopped (the recalibration interval) | at most 3 % | 0.6114 % | ff_1v98_85c | met on the schematic |
<!-- /RESULTS -->

## Benches

Every whole-circuit bench includes `benches/harness.spice`: a 10 µs supply ramp from 0, RST_N
low through the ramp and released at 11 µs, a 1 MHz clock with 1 ns edges (first rising edge at
0.5 µs), every source through 1 kΩ, 2 pF on VOUT and IREF of 1 µA from a 100 MΩ source. Each
also includes `benches/fsmdone.spice`, which voids the run if DONE rises later than 1 µs before
the inputs move or the clock stops, or if DONE falls or RSTG rises after DONE. You can run one
bench at one corner with `signoff sim signoff/multiplier.toml BENCH --corner tt_1v80_27c`.

| Bench | What it runs | Figures |
|---|---|---|
| startup | inputs at common mode through the whole run | offset_untrimmed_mv (reset code, the microsecond before the first trial), offset_trimmed_mv (10 µs from 5 µs after DONE), done_cycles, trim_code, kick_vout_mv and kick_vref_mv (within 300 ns of the first decision), and startup.txt for the plot |
| multiply | the four full-scale points (±200 mV on each input) from 45 µs, 10 µs each, averaged over the last 3 µs | out_pp_mv, out_pm_mv, out_mp_mv, out_mm_mv, k_per_v |
| power | inputs at common mode, clock running after DONE | total_uw and idd_ua over 45–55 µs |
| linearity | 9 × 9 grid over ±200 mV from 45 µs, 3 µs a point, averaged over the last 1 µs | error_pct, k_fit_per_v, offset_fit_mv (meas/surface.tcl) |
| thd | V2 = 200 mV from 45 µs, a 100 mV-peak 10 kHz sine on V1 from 50 µs | thd_pct, fund_mv (meas/thd.tcl, whole periods from 60 µs) |
| bandwidth | V2 = 200 mV from 45 µs, seven 10 mV tones from 0.1 to 6 MHz on V1 from 50 µs | gain_1_db to gain_7_db, bw_mhz (meas/tones.tcl, one 10 µs period from 60 µs) |
| hold (command) | clock stopped after DONE, inputs at common mode for 1 ms, then the four points; nominal, and with one extra switch junction's diode on GA1; gmin = 1e-15 S | drift_nominal_mv, drift_stress_mv, drift_mv (the larger), k_end_nominal_per_v, k_end_stress_per_v |
| ktemp (command) | multiply at 0, 27 and 85 °C at the corner's process and supply | k_0c_per_v, k_27c_per_v, k_85c_per_v, k_shift_db |
| stability | dtm_ota in its loop with dtm_rnet and 2 pF, core in reset, loop broken at the amplifier's output by Middlebrook's double injection | pm_deg, ugf_mhz, t0_db |
| holdsine | V1 = V2 = 200 mV-peak 10 kHz sines in phase, clock stopped after DONE, gmin = 1e-15 S | mean_start_mv, mean_end_mv, drift_mv |
| dacstep | the analog chain without the FSM, core in reset, codes 0 to 63 for 2 µs each, HALF low | lsb_mv, span_lo_mv, span_hi_mv (reach either side of code 32), dnl_max_lsb |
| holdlin | the linearity grid from 1.06 ms, clock stopped after DONE, gmin = 1e-15 S | error_pct |
| core_thd | dtm_core alone with dtm_bias, inputs through 1 kΩ, reset after a supply ramp, OUTX and OUTY loaded by the amplifier's input pair; 100 mV-peak 10 kHz sine on V1, V2 = 200 mV | thd_pct (configuration signoff/dtm_core.toml, on the extracted core) |

Characterisation outside CI uses the configurations in `char/`, each driven by one make target
that writes its table into a document of `doc/`:

| Target | Benches | Record |
|---|---|---|
| `make crossings` | startup, multiply, linearity, stability, dacstep at the five crossings of process, supply, temperature and passives | doc/crossings.md |
| `make mismatch` | startup at tt_1v80_27c and hold at ff_1v98_85c over 100 fixed-seed samples | doc/mismatch.md |
| `make common-mode` | commonmode (K and offset as the common mode moves after calibration), recalibrated (calibration at 0.3 to 1.5 V), singleended and linearity, at three corners, on the schematic | doc/common-mode.md |
| `make headroom` | headroom (smallest Vds − Vdsat of the core's devices at OUTX and OUTY over the four full-scale points), on the schematic because the probes name devices | build/headroom/headroom.txt |
| `make layout-png` | draws the core and writes its picture | doc/dtm_core_layout.png |

## Measurement commands

The commands in `meas/` read tables that ngspice writes with `set wr_vecnames`,
`set wr_singlescale` and `wrdata`, and print their figures as `name = number`. Bad input gives
one message on stderr, exit status 1 and no figure, and a usage error gives exit status 2. A
fundamental or input tone under 1 % of √2 times the signal's AC rms, or any tone under 1 µV,
counts as absent, which is an error. The data must hold at least four samples a period of the highest frequency
analysed.

| Command | Prints |
|---|---|
| `surface.tcl ?-fullscale V? ?-ref REFCOL? FILE V1COL V2COL OUTCOL` | k_fit_per_v and offset_fit_mv of the fit K·V1·V2 + c0, and error_pct, the largest error as a % of \|K\|·fullscale² (default 0.2 V); at least a 3 × 3 grid |
| `thd.tcl FILE TIMECOL COL F0 TSTART ?NHARM?` | fund_mv and thd_pct over the whole periods of F0 from TSTART, harmonics 2 to NHARM (default 9) |
| `tones.tcl ?-base HZ? ?-atleast? FILE TIMECOL INCOL OUTCOL TSTART F1 F2 ...` | gain_i_db at each tone and bw_mhz; every tone must be a multiple of the base (default F1) |
| `bw.tcl ?-atleast? ?-amp? ?-in INCOL? FILE FREQCOL GAINCOL` | gain_ref_db at the lowest frequency and bw_mhz; with -amp the column holds amplitudes |
| `ktemp.tcl K_0C K_27C K_85C` | k_shift_db, the larger in magnitude of the shifts at 27 and 85 °C from K at 0 °C |
| `k4.tcl OPP OPM OMP OMM A B` | k_per_v = (OPP − OPM − OMP + OMM)/(4AB) |

The -3 dB point is interpolated linearly in dB against log frequency, and with -atleast a gain
that never falls 3 dB gives the highest frequency as a lower bound.

## Layout of the repository

    xschem/     leaf schematics and symbols: dtm_core dtm_bias dtm_ota dtm_rnet dtm_dac dtm_comp
    layout/     dtm_core.tcl (Magic) and the picture's generator
    spice/      dtm_top.spice (hand-written top level)
    rtl/        dtm_cal.sv (calibration FSM) and its d_cosim wrapper
    tb/         the FSM's self-checking bench (not yet a sign-off bench: see signoff/pending)
    benches/    ngspice decks, the shared harness, the command benches (hold, ktemp) in Tcl
    meas/       measurement code (surface fit, THD, tones and -3 dB, K over temperature)
    tests/      tcltest suite of meas/ and of the results table's generator, the project's own
                test waveforms (tests/cases/) and the planted faults (tests/faults/)
    signoff/    the sign-off configurations, the locked limits' copies, the pending list and the
                README's results-table generator
    char/       characterisation outside CI: configurations and table generators
    doc/        design failures (failures.md), the review table (design_review.rst), the layout
                note and the characterisation records
