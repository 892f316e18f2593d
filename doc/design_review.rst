Design review: cases from the second review of the plan
========================================================

The second review read the plan and the specification and simulated nothing. Each case below
held for the plan as it was written (reset switches held off at a replica voltage VGOFF so
that a 1 pS channel would keep each squarer gate near VG). What the project did about each,
and the run that shows it, follow.

1. Off reset switches rectify correlated inputs
-----------------------------------------------

An off switch whose gate sits near its source conducts in subthreshold, and its current is
exponential in the voltage of its lower terminal. With V1 = V2 the A gates swing by about
±90 mV while the B gates stay still, so the channel charges the A gates on one half-cycle
more than it discharges them on the other. The gates climb until the mean channel current is
zero, some 50 mV above VG, and the extra overdrive shows up as an output offset far larger
than full scale. A millisecond bench with DC inputs never sees it.

What was done: the switches' gates are driven by RSTG itself, whose low level is VSS, so an
off switch has Vgs of about -0.7 V and its channel carries nothing measurable at full swing
(the VGOFF port of the plan is gone from dtm_core). The project's own row
``offset_drift_sine`` (bench ``holdsine``: V1 = V2 = 200 mV-peak 10 kHz sines for 1 ms after
DONE, clock stopped, gmin = 1e-15) holds the change of the mean output to ±5 mV at every
corner.

2. A 1 pS off channel cannot hold the gates against junction leakage when hot
-----------------------------------------------------------------------------

At ff, 1.98 V, 85 °C each gate leaks to the substrate through its switch's junction
(0.36 pA in the plan's figure). A 1 pS channel supplies that only some 78 mV below VG, which
would take a squarer near the edge of strong inversion, and every transient bench ends too
soon to show it. With the channel fully off (case 1) nothing restores the gates at all: they
droop together at I_leak / C_T, and any mismatch of the leakage becomes offset drift.

What was done: the gates have no DC path after DONE, so the IP must be recalibrated
(a release of RST_N) within a stated interval. The hold bench's stress case (one extra
switch junction on one gate, 100 % leakage mismatch, ff_1v98_85c) sets that interval from
the locked hold limit: 5 mV over 1 ms. The common droop over the same millisecond is a
fraction of a millivolt of gate voltage. At the end of the interval at ff_1v98_85c the hold
bench measures K again from the four full-scale points (figures k_end_nominal_per_v and
k_end_stress_per_v), and the project's own row ``linearity_after_hold`` (bench ``holdlin``:
the 9 x 9 grid from 1.06 ms, clock stopped, gmin = 1e-15) holds the linearity error to the
specification's 3 %. The interval is stated with the ports in the README.
