# The project's review table

Each finding of the design review of the plan (R1-R11, in "Design review of the plan") with
the test or run that shows its fix, and its result. Figures are from the sign-off run of
`make test` on a clean clone (CI run of 2026-12-24, `signoff run signoff/multiplier.toml`,
spec/table.md), on the schematic: no block is drawn yet. Where a test is not built, it says so.

| Finding | Fix in the design | Test or run | Result |
|---|---|---|---|
| R1 sign chain, cross-summing | X takes half of A and a mirror copy of half of B, Y the other halves (dtm_core); the FSM clears a bit when Q = 1 (VOUT > VREF) | multiply prints the four full-scale outputs; startup's search converges at three corners and over ten mismatch samples | (+,+) and (−,−) positive, (+,−) and (−,+) negative at every corner; K 10.11 /V at tt; trimmed offset within ±3.1 mV over the samples. The FSM bench's polarity case is not built (pending: fsm-bench) |
| R2 headroom at ss_1v62_0c | pfet loads at Vov_p ≈ 0.17 V, sinks at Vov ≈ 0.09 V | multiply prints headroom_mv: the smallest Vds − Vdsat of the squarer halves, loads and mirror outputs at OUTX/OUTY over the four full-scale points, from the transient, at every corner | 106 mV at ss_1v62_0c (rule: 70 mV), 343 mV at tt; linearity 0.33 % worst (ff) |
| R3 k counted with the MOS gate | C1 = C2 sized so k = C1/CT ≈ 0.447 with the gate, switch and wiring in CT | k_typical | K 10.11 /V at tt (9.5-10.5) |
| R4 no resistors at the amplifier's inputs | differential-difference amplifier senses OUTX/OUTY directly; gain from a 41 kΩ-tap divider with a 100 fF lead capacitor | stability (loop gain by Middlebrook's double injection, kit resistor model) at three corners; bandwidth at ss, 85 °C | phase margin 64-80°; bandwidth 1.99 MHz (limit 1.5) |
| R5 kickback on an unequal VREF | 2 pF MIM on VREF; 200 kΩ in series with each comparator gate (the 40:1 source-resistance ratio made the common kick differential) | startup prints kick_vout_mv and kick_vref_mv around the first decision at every corner | trimmed offset within ±1.4 mV at the three corners |
| R6 SAR residual and LSB | half-unit element steered by DONE so the search rounds; unit current from the I0 replica (NBD); units of 25 µm² | dacstep bench: LSB, span and DNL at every corner and over ten samples (rows trim_dnl, trim_span_low/high); offset_trimmed rows | DNL ≤ 0.23 LSB over the samples; span −124/+121 mV worst (ss); trimmed offset within ±3.1 mV |
| R7 the hold row could not fail | hold bench's stress case (one extra kit diode of a switch junction on GA1) and gmin = 1e-15; figure is the worse case | hold at ff_1v98_85c, nominal and ten samples | −3.10 mV nominal, −3.13 mV worst sample (limit ±5); nominal case alone ≈ 0 |
| R8 gates droop after DONE | superseded: the second review (case 1) showed that a VGOFF holding the switches near conduction rectifies correlated inputs; the switches now turn off at VSS, the gates have no DC path, and the IP is recalibrated within a stated interval (1 ms at 85 °C, from the hold row) | holdsine (row offset_drift_sine); holdlin (row linearity_after_hold); hold bench's k_end figures | mean drift ≤ 0.54 mV over 1 ms with 200 mV sines; linearity after the millisecond at ff_1v98_85c as before it; K after the millisecond equals K before. The datasheet's equilibrium operating point and the long hold record are not built (pending: datasheet) |
| R9 K over temperature | one model bin (L = 4) for squarers, loads and mirrors; no resistive load on the core; Vov0 slope from the bias's res_high_po drop, kept as first drawn since ktemp met it | ktemp at the three corners, whole circuit, 0/27/85 °C | −0.08 to +0.19 dB (limit ±1) |
| R10 gain of 2 cannot give K = 10 | amplifier gain 11.5 by the divider (21 + 2 units) | k_typical, linearity, bandwidth | K 10.11 /V; linearity ≤ 0.33 %; bandwidth 1.99 MHz |
| R11 inputs stored during reset | every whole-circuit bench holds the inputs at common mode until after DONE and quits if DONE rose later than the inputs move | multiply, linearity, thd, bandwidth, hold, holdsine | every bench found DONE before its inputs moved |
