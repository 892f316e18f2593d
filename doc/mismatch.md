# Mismatch over 100 fixed seeds

The sign-off run holds the trimmed offset and the hold drift over ten fixed-seed samples. This
record takes the same benches over 100 samples of the same fixed draw (`signoff sim` without
`--seed`), with dtm_core extracted and the other blocks on their schematics. The startup bench runs at tt_1v80_27c and gives the offset after
and before trim and the clock cycle at which DONE rises. The hold bench runs at ff_1v98_85c,
where leakage is largest, and gives the offset drift over 1 ms with the clock stopped, in its
nominal case and with one gate leaking twice as much as the others. Sample N of either bench
runs with seed N, so the hold samples are the same draws as the startup samples.

## Running it

    make mismatch               # SAMPLES=100, PARALLEL=3 by default

The target runs `make mismatch-startup` and `make mismatch-hold`, which call
`signoff sim signoff/multiplier.toml startup --corner tt_1v80_27c --samples 100` and
`signoff sim signoff/multiplier.toml hold --corner ff_1v98_85c --samples 100`, each with its
own `--out` folder under `build/mismatch/`, and then writes the table below with
`char/mismatch.tcl`. The table takes each sample's figures from the sample's own log and the
verdicts from the tool's printout. A sample that left no figure is listed under the table, and
the target then fails.

<!-- MISMATCH: written by char/mismatch.tcl from `make mismatch` -->
<!-- /MISMATCH -->

## Coverage of the trim

The trim must reach the offset before trim of every part. Over the 100 samples that offset has
a mean of −2.3 mV and a sigma of 28.1 mV at tt_1v80_27c, and its largest values are −60.5
and +62.2 mV. The trim's reach from the reset code is −124.3 and +120.5 mV at ss_1v62_0c
(rows trim_span_low and trim_span_high of the CI run), which is 4.3 sigma either side of the
mean. At the slow and hot crossing ss_1v62_85c the reach is −114.4 and +110.8 mV (see
Crossings), still 4.0 sigma. The sigma is taken at tt_1v80_27c only, and the mismatch at the
other corners is not measured here. Three sigma is 84.4 mV, inside the offset budget of
90 mV (architecture, Budgets). Every sample ended on a code between 17 and 45, well inside
0 to 63.
