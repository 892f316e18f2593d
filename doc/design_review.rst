Design review
=============

The table holds every failing case that the design reviews of dewtrim_multiplier found, with
its severity, the fix in the design (or the reason for none) and the test or run that covers
it, with its result. R1 to R11 come from the first round, before any circuit was drawn. S1 and
S2 come from a second round on the same design, and D1 to D5 from the round before the core's
layout, the model and the logic views. E1 comes from cases run on the whole circuit with the
drawn core, outside the sign-off's rows, before the start-up gain trim. G1 to G5 come from the
review of the gain trim's plan, and F1 to F3 were found while the gain trim was built.

Severity is high where the design as it stood misses a limit of the specification at some
corner, medium where a bench or row could pass a faulty design, and low where a reported
figure without a limit describes the wrong thing.

Figures are from the CI run of 2026-12-25 (clean clone, empty HOME, ``.ci/run``, ``signoff
run signoff/multiplier.toml``), with dtm_core extracted from its layout and the other blocks on
their schematics, unless a row names another run. You can rerun any test named here at one
corner with ``signoff sim signoff/multiplier.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The first cross-summing sent the same mix of squarer halves to X and Y, so I_X = I_Y
       and K was about 0 at every corner, while the DAC still trimmed and startup passed.
     - High
     - X takes half of A and a mirror copy of half of B, and Y takes the other halves
       (dtm_core). The FSM clears a bit when Q = 1 (VOUT > VREF).
     - multiply prints the four full-scale outputs at every corner (rows k_typical,
       k_corners). startup's search runs at three corners and over ten mismatch samples.
     - (+,+) and (-,-) positive, (+,-) and (-,+) negative at every corner. K 9.94 /V at tt.
       Trimmed offset within 2.9 mV over the samples. The FSM bench checks the nearest code
       for offsets of both signs (``make fsm``: 0 failures). A clone of the project whose
       rtl/dtm_cal.sv reads Q inverted in both TRIM updates of S_READ fails every one of the
       2673 calibrations (``tclsh benches/fsm.tcl`` with SIGNOFF_DIR set, 2026-12-25); it is
       not kept as a planted fault.
   * - R2
     - At ss_1v62_0c the pfet_01v8 threshold is about 1.11 V. The load node sat near 0.2 V and
       dipped 35 mV at full scale, while the hottest squarer half needed a Vdsat of
       0.23-0.27 V, which compressed the corners of the grid.
     - High
     - pfet loads and mirrors at Vov_p of about 0.17 V, sinks at Vov of about 0.09 V.
     - ``make headroom`` prints headroom_mv, the smallest Vds - Vdsat of the squarer halves,
       loads and mirror outputs at OUTX and OUTY over the four points, on the schematic (the
       probes name devices), at the three corners and two crossings. linearity at every
       corner and crossing.
     - 149 mV at ss_1v62_0c and 150 mV at ss_1v62_0c_rclow against a rule of 70 mV
       (``make headroom`` of 2026-12-25, schematic). Linearity error 0.73 % at worst
       (ss_1v62_0c), 1.11 % at the crossing ff_1v62_85c (``make crossings``).
   * - R3
     - C1 = C2 = k CT with k = 0.5 leaves nothing for CB, the MOS gate and the switch. A real
       k is 0.45 at most, and K fell to 7-9 /V.
     - High
     - C1 and C2 sized for k = C1/CT of about 0.447, with the gate, the switch and the wiring
       counted in CT.
     - multiply (row k_typical), and the model bench's fit of the core alone with its bias
       and DAC, whose a11 times the amplifier's gain is the model's K (row model_k_error).
     - K 9.94 /V at tt (limit 9.5-10.5), extracted core. The block fit gives 9.89 /V, 0.51 %
       from the whole circuit.
   * - R4
     - Megaohm res_high_po feedback arms at the amplifier's inputs, with the kit's end
       capacitance, put a pole at 1-2 MHz. The phase margin was 30-37 deg against 55 deg, and
       a lead capacitor only moved the failure to bandwidth at ss, 85 C.
     - High
     - A differential-difference amplifier senses OUTX and OUTY with no resistors. Its gain
       is set by a divider on VOUT with a 40 kohm tap and a 100 fF lead capacitor.
     - stability (loop gain by Middlebrook's double injection, the kit's resistor model) at
       three corners (row amp_phase_margin). bandwidth at ss, 85 C.
     - Phase margin 66.5-72.4 deg. Bandwidth 1.96 MHz (limit 1.5 MHz).
   * - R5
     - VREF on a 450 kohm string tap with 0.3 pF dipped 65-150 mV at each clock edge while
       VOUT with 2 pF dipped 15-30 mV, so the search trimmed to a corrupted threshold.
     - High
     - 2 pF MIM on VREF. 200 kohm in series with each comparator gate, because the 40:1 ratio
       of the source resistances still turned the common kick into a differential one.
     - startup at every corner prints kick_vout_mv and kick_vref_mv around the first decision
       (rows offset_trimmed, offset_trimmed_mismatch).
     - Trimmed offset within 2.0 mV at the three corners.
   * - R6
     - A set-compare-keep search leaves up to 1 LSB on one side. The LSB grows by 25 % at
       85 C with a fixed unit current, and the DAC's DNL had no budget. The sum reached
       10.5-11.4 mV at ff_1v98_85c against 10 mV.
     - High
     - A half unit steered by DONE makes the search round. The unit current comes from the
       I0 replica (NBD). Units of 25 um2 hold the DNL.
     - dacstep at every corner and over ten samples (rows trim_dnl, trim_span_low,
       trim_span_high). startup (rows offset_trimmed, offset_trimmed_mismatch).
     - DNL 0.17 LSB at worst over the samples. Span -159 and +154 mV at worst (ss_1v62_0c),
       -153 and +148 mV at the crossing ss_1v62_85c (``make crossings``). Trimmed offset
       within 2.9 mV.
   * - R7
     - The kit gives all four gates equal junction leakage and draws only Vt mismatch, so the
       cross-summing cancels the droop and the hold row reads about 0 for any design.
       ngspice's gmin (0.65 pA) is larger than the real leakage.
     - Medium
     - The hold bench adds a stress case with one extra kit diode of a switch junction's size
       on GA1 and takes the worse case. gmin = 1e-15 S. The row also runs over ten samples at
       ff_1v98_85c.
     - hold at ff_1v98_85c, nominal and ten samples (rows offset_drift,
       offset_drift_mismatch).
     - -2.73 mV nominal, -2.80 mV in the worst sample (limit 5 mV). The nominal case alone
       reads about 0.
   * - R8
     - With the switch gates at 0 V the only restoring path conducts about 0.45 V below VG,
       so after 0.1-0.2 s at ff, 85 C the gates droop until the squarers cut off.
     - High
     - Superseded by S1 and S2. A VGOFF that holds the switches near conduction rectifies
       correlated inputs, so the switches now turn off at VSS, the gates have no DC path and
       the IP is recalibrated at least every 1 ms at 85 C.
     - holdsine (row offset_drift_sine), holdlin (row linearity_after_hold), hold's
       k_end_nominal_per_v and k_end_stress_per_v.
     - Mean drift 0.55 mV at worst over 1 ms with 200 mV sines. Linearity and K after the
       millisecond at ff_1v98_85c equal their values before it. The equilibrium operating point and the long hold record
       are in the datasheet's characterisation (D3).
   * - R9
     - From 0 to 85 C the kit's mu_n falls 38 % and mu_p 24 %, so sqrt(mu_n/mu_p) loses
       0.8-1.1 dB. With resistive loading and a resistor-defined Vov0 the shift of K reached
       -1.1 to -1.9 dB against 1 dB.
     - High
     - One model bin (L = 4 um) for squarers, loads and mirrors, no resistive load on the
       core, and a Vov0 that falls with temperature: two squarer-half diodes in dtm_bias carry
       VG, and the drop on RVG above them is a resistor ratio times a Vgs, so it neither
       follows the resistor corner nor stays fixed over temperature.
     - ktemp at the three corners, whole circuit at 0, 27 and 85 C (row k_temperature).
     - +0.08 to +0.14 dB (limit 1 dB).
   * - R10
     - Diode loads that carry four times the peak signal current swing at most Vov_p/4
       differentially, so an amplifier gain of 2 gives K of about 2 /V.
     - High
     - Amplifier gain 9.25, set by the divider of dtm_rnet (18.5 units over 2), with the loads
       at 4.0 µA a side, four times the 1 µA peak signal current.
     - multiply, linearity, bandwidth.
     - K 9.94 /V. Linearity error 0.73 % at worst. Bandwidth 1.96 MHz.
   * - R11
     - Any DC input while RSTG is high is stored on the gates and nulled as offset, so a bench
       that applies V2 before DONE measures a wrong K.
     - Medium
     - Every whole-circuit bench holds its inputs at common mode until after DONE, and fails
       if DONE rose later than 1 us before its inputs move (benches/fsmdone.spice). The
       README's port table gives the rule.
     - multiply, linearity, thd, bandwidth, hold, holdsine.
     - Every bench found DONE before its inputs moved.
   * - S1
     - Reset switches held off at a replica voltage VGOFF conduct in subthreshold. With
       V1 = V2 the A gates swing by about 90 mV while the B gates stay still, so the channel
       charges the A gates more on one half-cycle than it discharges them on the other. The
       gates climb some 50 mV above VG and the output offset exceeds full scale. A bench with
       DC inputs never sees it.
     - High
     - The switches' gates are driven by RSTG, whose low level is VSS, so an off switch has a
       Vgs of about -0.7 V and carries nothing measurable at full swing. The VGOFF port is
       gone from dtm_core.
     - holdsine: V1 = V2 = 200 mV-peak 10 kHz sines for 1 ms after DONE, clock stopped,
       gmin = 1e-15 S, at every corner (row offset_drift_sine, limit 5 mV).
     - 0.55 mV at worst (ff_1v98_85c).
   * - S2
     - At ff_1v98_85c each gate leaks 0.36 pA to the substrate through its switch's junction.
       A 1 pS off channel supplies that only some 78 mV below VG, and with the channel fully
       off (S1) nothing restores the gates. They droop together at I_leak/CT, and any
       mismatch of the leakage becomes offset drift.
     - High
     - The gates have no DC path after DONE, so the IP must be recalibrated (a release of
       RST_N) at least every 1 ms at 85 C, as the README states with the ports. The hold
       bench's stress case sets that interval against the 5 mV hold limit.
     - hold's stress case and its K after the millisecond. holdlin: the 9 x 9 grid from
       1.06 ms, clock stopped, gmin = 1e-15 S (row linearity_after_hold, limit 3 %).
     - -2.73 mV over 1 ms. K after the millisecond equals K before it. Linearity error after
       the millisecond 0.54 %. The interval at 27 and 50 C is in the datasheet (``make
       datasheet-longhold``).
   * - D1
     - The layout drew CB as one 11 x 11 um unit while the schematic has 7.6 x 7.6 um. netgen
       merges parallel MIMs and compares their area, so C1 and C2 split into units still
       match but a CB of another area fails LVS. Matching the schematic to a unit CB raises CT
       from 2.21 to 2.38 pF, k from 0.446 to 0.420 and K from 10.11 to 8.95 /V.
     - High
     - CB keeps its own size (7.6 x 7.6 um). C1 and C2 are entered in the schematic as four
       11 x 11 um units each, so the schematic counts the units' perimeter as drawn (about
       +1.7 %). Dummies are shorted. The rows are rerun once and G is re-centred on the
       extraction.
     - LVS in dtm_core's analog configuration, k_typical on the extracted core, bandwidth at
       ss, 85 C.
     - LVS matches (``signoff run signoff/dtm_core.toml``). The extraction lowered K at tt from
       the schematic's value to 9.79 /V with G = 11.5. G went to 11.75, and then to 9.25 with the
       loads' lower current of the power cut. K at tt is 9.94 /V on the extracted core.
       Bandwidth 1.96 MHz.
   * - D2
     - The FSM's bench runs five clock edges with RST_N unknown before asserting it. The
       synchroniser fills with ones, the unknown state reaches the default branch, and that
       branch sets every output, so an output removed from the reset branch still reads known
       and fsm_reset_unknowns is 0 for any design.
     - Medium
     - The clock is held while RST_N and Q are unknown, RST_N falls, and the outputs are
       counted before any edge and one cycle later.
     - The reset test of the fsm bench (row fsm_reset_unknowns), and the logic fault, which
       drops CMPEN from the reset branch and must raise fsm.reset_x_outputs.
     - The reset test counts no unknown output (``make fsm``). With the fault it counts 4,
       where the old bench, with the clock running through an unknown RST_N, counted 0.
   * - D3
     - With the switch gate at VSS a gate settles where the off channel's subthreshold
       current balances the junction leakage, a few hundred mV below VG. The squarers are
       then near or below threshold and K is about 0, so a "leakage equilibrium" offset
       describes a core that is off. A time constant from the junction's conductance gives
       seconds to thousands of seconds, where the channel's 9 pS gives 0.25 s.
     - Low
     - The operating point prints gate voltages, squarer currents and K, and the datasheet
       states the core's state there. The time constant is CT dV/dI from two operating points
       with a 10 fA test current, and the time from DONE to cut-off comes from a long
       transient (make target).
     - The datasheet's equilibrium figures and the make target's record (``make
       datasheet-equilibrium`` and ``make datasheet-longhold``, Characterisation for the
       datasheet).
     - At ff_1v98_85c the gates settle at 125 mV against VG = 0.677 V, the squarers carry
       0.07 nA and K is 0.002 /V, so the equilibrium offset (-3.63 mV) describes a core that
       is off. tau = 0.22 s. The squarers leave strong inversion 0.70 s after DONE at 85 C
       (0.23 s with one gate leaking double), extracted core, lvt reset switches.
   * - D4
     - The model's HD3 grows as the square of the amplitude. From 0.0275 % at 100 mV the 1 %
       point is near 600 mV, three times the fitted 200 mV and an output of 1.2 V peak, past
       the supply. The dynamic range of about 59 dB would pass the stretch row by
       extrapolation, while the noise budget gives about 47 dB.
     - Medium
     - The model clips at the amplifier's measured swing, the sweep stays inside the fitted
       range, and the bench prints which limit set the top amplitude.
     - dynrange's printed limit and figure (stretch row dynamic_range).
     - The model is fitted over V1 of ±600 mV, past the output swing. The top amplitude is the
       1 % THD point, 392-485 mV over the corners, set by the curvature at tt and ss and by the
       swing at ff. dr_db 52.8-53.8 dB with the noise over the 1.5 MHz signal band, met, and
       47.4-47.9 dB with the noise to 100 MHz (dynrange, noise on the extracted core).
   * - D5
     - The AM spur was the largest tone other than the sidebands, which includes DC, so 1 mV
       of residual offset against 0.2 V sidebands reads -46 dBc. The model holds no linear
       feedthrough, the circuit's real spur (about 3 mV of carrier at one sigma of squarer
       mismatch, -36 dBc).
     - Low
     - DC is excluded. a10 v1 and a01 v2 are fitted from the grid. The carrier and
       modulation feedthrough are measured on transistors over ten mismatch samples (make
       target, recorded), and the datasheet says which terms the model holds.
     - model.am_spur_dbc and the feedthrough record.
     - The model's largest spur is its carrier from the nominal a10, -42.4 to -44.6 dBc. On
       transistors over ten samples at tt the carrier is -39.0 dBc on average and -27.1 dBc at
       worst (``make feedthrough``, extracted core). The datasheet lists the terms the model
       holds.
   * - E1
     - At ss_1v62_0c, 50 mismatch samples of startup left 8 trimmed offsets outside 10 mV
       (-296.7 mV at worst) and the offset before trim spanned -467 to +343 mV. The minimum
       nfet_01v8 reset switch, its source at VG and its body at VSS, sits at its threshold
       there, and its Vt mismatch left gates up to 47 mV short of VG when RSTG fell. The
       sign-off's samples at tt never showed it.
     - High
     - Reset switches of nfet_01v8_lvt, 0.42/0.5 um. Over 50 samples at ss_1v62_0c a switch
       alone conducts at least 28.8 uS at VG and 10.4 uS at VG + 90 mV, against 0.17 uS and
       0.3 nS for the former switch. W is unchanged, so the floating-side junction and the
       hold leakage are unchanged.
     - startup prints gate_gap_mv (rows gate_gap at three corners, gate_gap_mismatch over ten
       samples at tt, limit 1 mV) and row offset_trimmed_ss holds the trimmed offset over 50
       samples at ss_1v62_0c. ``make mismatch`` runs startup over 100 samples at tt, ss and ff.
       hold at ff_1v98_85c for the leakage.
     - Largest gate gap 2.2 uV at the three corners, 0.2 uV over the ten samples at tt, and at most
       3 uV over 100 samples at each of tt, ss_1v62_0c and ff_1v98_85c (``make mismatch`` of
       2026-12-25). Trimmed offset -4.25 to +2.55 mV over the 50 samples at ss_1v62_0c and
       within 5.2 mV over the 300 samples of ``make mismatch``. Hold drift -2.73 mV nominal and
       -2.80 mV at worst over the samples, against -2.73 and -2.85 mV before.
   * - G1
     - Sinking the null current I_R from TAP raises VOUT by I_R·R_top, the same sign as the test
       product, so every decision reads VOUT > VREF and GTRIM runs to its end (K about 8 /V).
     - High
     - I_R is sourced from VDD into TAP by a cascoded pfet_01v8 copy of IREF (dtm_gtest, MKR
       cascode), on only while GIR is high.
     - nullsign, at tt: the analog chain without the FSM, test levels and I_R on, gain codes 26
       and 38 against the test off (rows null_below, null_above).
     - −17.9 mV at code 26 and +15.8 mV at code 38 (CI run of 2026-12-25, extracted core): the
       null lies between them, and VOUT − VREF rises with the code.
   * - G2
     - A test capacitor on each gate lowers k and K by 19 % or more, and the G that would buy
       it back puts the bandwidth row under its limit, in both modes.
     - High
     - No test capacitor: the A pair's reset switches have their own reset nets RA1 and RA2
       (dtm_core), and the test state is a reset to M + d and M − d, which leaves CT and k as
       they are.
     - bandwidth (row bandwidth) with GAINCAL low; dtm_core's own configuration (DRC, LVS with
       the split reset nets, core_thd on the extraction).
     - Bandwidth 2.05 MHz at ss_1v62_0c and 85 °C (1.96 MHz before the gain trim; CI run of
       2026-12-25). dtm_core: DRC zero, LVS match with RA1 and RA2 as ports, core_thd met on
       the extraction (SIGNOFF PASS).
   * - G3
     - Two copies of IREF for the two test steps, matched to 1 %, move the A pair's common
       level and so K by about 3 % at 1 sigma.
     - High
     - One current I_d through a series pair of equal res_high_po resistors (two times eight
       1.41/44.5 segments); the loop senses the midpoint and sinks I_d at the far end, so no
       current leaves the midpoint.
     - ``make step-mismatch``: gaincal at tt with the upper resistor of the pair 1 % long.
       Row k_gaincal_mismatch.
     - K after trim moved from 10.01 to 9.71 /V (−3.05 %) with one half 1 % long, as
       predicted (``make step-mismatch`` of 2026-12-25, extracted core). The halves match to
       about 0.10 % sigma, so about 0.3 % of K. K over ten samples 9.91 to 10.20 /V (CI).
   * - G4
     - The null saw an unrounded offset (the DAC's half unit was driven by DONE) and the gain
       search truncated, a spread of about 5.7 % against the ±2 % window.
     - High
     - HALF is an FSM output that goes in at the end of each offset search; the gain knob has
       a half step GHALF; the test is the full-scale (+,+) point.
     - Rows k_gaincal at three corners and k_gaincal_mismatch over ten samples at tt; the FSM's
       bench checks the rounding (``make fsm``).
     - K after trim 9.96 to 10.01 /V at the three corners and 9.91 to 10.20 /V over the ten
       samples (CI run of 2026-12-25, extracted core). The FSM's bench: 0 failures in 4941
       runs (``make fsm``).
   * - G5
     - A knob in the divider's upper arm moves I_R·R_top with K, so the null cancels itself, and
       a knob on the loads' current brings back part of the offset with no second search.
     - High
     - The knob is the lower arm of both dividers together (dtm_rnet, binary segments shorted by
       64/0.15 switches at the foot of each arm); the offset search runs again after the gain
       search.
     - Rows offset_trimmed_gaincal and done_cycles_gaincal at three corners; gainknob (row
       gain_knob_lock) for the code held with GAINCAL low.
     - Offset after the second search −1.7 to +2.9 mV at the three corners, DONE on cycle 96
       (CI run of 2026-12-25). The held code's arm is within 0.04 % of the former two units
       (gainknob, schematic).
   * - F1
     - A loop that holds the test pair's midpoint at VG has an offset of a millivolt, and any
       common move of the A pair between the offset search and the test moves K by about 5 %
       per millivolt (analysis).
     - High
     - In a gain calibration the A pair resets from the generator in every reset, at the
       loop's own level M, and the loop sinks the same I_d in every state. The loop's offset
       then only adds an output offset that the searches remove.
     - testlevels (rows test_level_midpoint, test_level_settle) and gtestloop (row
       test_loop_margin), dtm_gtest alone on dtm_bias, schematic.
     - Worst at ss_1v62_0c (CI run of 2026-12-25, schematic): gates within 34.7 µV of their
       levels after the 4 µs resets, midpoint move 14.0 µV, phase margin 65.1°.
   * - F2
     - The single (+,+) test point carries the A pair's threshold mismatch as a term linear in
       d: K after trim 9.57 to 10.42 /V over ten samples at tt.
     - High
     - Two gain searches with the test polarity swapped, averaged with the half step; the
       generator is switched while the gates float, so each test reset takes 4 cycles and DONE
       rises on cycle 96.
     - Row k_gaincal_mismatch; the FSM's bench models the linear term with both signs.
     - Ten samples at tt: 9.78 to 10.21 /V with both polarities and the PB copies (run
       during design, extracted core), 9.91 to 10.20 /V with F3's chain as well (CI run of
       2026-12-25). The bench's linear term spans ±6 % of the product.
   * - F3
     - With both polarities K after trim still followed the bias chain's copy of IREF (PB), from
       which I_d and I_R were taken: 9.78 to 10.21 /V over ten samples at tt.
     - High
     - dtm_gtest takes I_d and I_R from its own copy of IREF: two 16/16 nfet copies of MN0 into
       a pfet diode of sixteen 8/16 fingers. Its 30 pF gate node is parked on PB only with
       GAINCAL high, so PB settles at power-up as before with GAINCAL low.
     - Row k_gaincal_mismatch; startup with GAINCAL low (rows offset_trimmed, gate_gap).
     - 9.91 to 10.20 /V over the ten samples at tt (CI run of 2026-12-25). With GAINCAL low,
       startup's offset after trim is 1.89 mV at tt and its gate gap 33 µV at worst (CI).
