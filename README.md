# dewtrim_multiplier

A microwatt four-quadrant analog multiplier IP on SKY130 at 1.8 V:
VOUT − VREF = K·V1·V2 with K = 10 /V, ±400 mV out at ±200 mV in, output offset nulled at each
power-up by a 6-bit trim and a successive-approximation search, under 150 µW. It computes
4·V1·V2 = (V1+V2)² − (V1−V2)² with two square-law squarers of nfet_01v8 pairs whose gates are
quasi-floating behind cap_mim_m3_1 attenuators, reset to a bias VG at power-up, and have no
bleed resistor. The squarers' currents are cross-summed into diode-connected pfet_01v8 loads;
a two-stage Miller differential-difference amplifier with a gain of 11.5 set by a
res_high_po divider drives VOUT.

```
 V1P V1N V2P V2N (differential; at common mode until DONE)
   │                        ┌──────── dtm_bias ◄── IREF (1 µA from the SoC)
   ▼                        │ VG, NB, NBD, NBA, PB, VREF (=VDD/2, 2 pF MIM)
 ┌─────────────────────────┐│
 │ dtm_core                ││ OUTX ─► pair 1 ┐                    VOUT (2 pF)
 │ 4 squarer nFETs behind  │├►      dtm_ota (two-stage Miller     ─────┬──────►
 │ MIM attenuators, reset  ││ OUTY ─► pair 1   differential-difference)│
 │ switches, cross-summing ││   VREFD ─► pair 2 ◄─ TAP ◄─ dtm_rnet ◄────┤ (VOUT/11.5)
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

## Results

RESULTS_TABLE

## Set-up and use

This machine's kind has the tools (ngspice 45 with d_cosim, xschem, Icarus, tclsh, the
sky130A kit in `$PDK_ROOT`). Two commands:

    make demo    # the whole circuit at typical, from the supply ramp to the product: prints K,
                 # the offset before and after trim and DONE's cycle, writes build/demo/startup.png
                 # (needs gnuplot: apt-get install gnuplot-nox)
    make test    # the project's test, as CI runs it: netlists and the FSM built from source,
                 # the tcltest suite of meas/, then `signoff run` whole on each configuration

`make test` needs `signoff`, the project's sign-off tool (`signoff help`): it runs every bench
at the corners of the locked limits and holds each figure to the specification. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands on the pending list `signoff/pending`, which CI prints; the IP is not
signed off while a row stands there.

## Use of the IP

| Port | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62–1.98 V; VSS is the substrate |
| V1P, V1N, V2P, V2N | in | V1 = V1P−V1N, V2 = V2P−V2N, ±200 mV full scale, common mode 0.5–1.3 V; hold them at common mode from RST_N low until DONE (a DC input during reset is stored and nulled) |
| VOUT | out | drives 2 pF; the product is VOUT − VREF |
| VREF | out | VDD/2 from the bias string, 2 pF on chip |
| IREF | in | 1 µA into the IP |
| CLK | in | 1 MHz calibration clock; may stop after DONE |
| RST_N | in | low during the supply ramp; each release recalibrates (DONE 28 cycles after the release) |
| DONE | out | high once the trim is set |

The squarer gates have no DC path once calibrated: junction leakage moves them. **Recalibrate
(pulse RST_N) at least every 1 ms at 85 °C**: the hold bench's stress case (one gate leaking
twice as much as the others, ff_1v98_85c) moves the offset by up to 4.6 mV in 1 ms (schematic,
CI run). The interval at lower temperature is not characterised yet.

## Layout of the repository

    xschem/     leaf schematics and symbols: dtm_core dtm_bias dtm_ota dtm_rnet dtm_dac dtm_comp
    spice/      dtm_top.spice (hand-written top level)
    rtl/        dtm_cal.sv (calibration FSM) and its d_cosim wrapper
    tb/         the FSM's self-checking bench (not yet a sign-off bench: see signoff/pending)
    benches/    ngspice decks, the shared harness, the command benches (hold, ktemp) in Tcl
    meas/       measurement code (surface fit, THD, tones and -3 dB, K over temperature)
    tests/      tcltest suite of meas/ and the project's own test waveforms (tests/cases/)
    signoff/    the sign-off configuration, the locked limits' copy, the pending list
    docs/       design failures (failures.md) and the review table (review.md)
    doc/        the second review's cases (design_review.rst)
