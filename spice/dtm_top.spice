* dtm_top: dewtrim_multiplier, the whole IP

* The including deck defines the FSM's model dtm_cal_vlog, for example
*   .model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
* RSTG, TRIM5-TRIM0, CMPEN, Q and CLKC are pins for observation only.
.subckt dtm_top VDD VSS V1P V1N V2P V2N VOUT VREF IREF CLK RST_N DONE
+ RSTG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMPEN Q CLKC GAINCAL

* analog leaves
xbias VDD VSS IREF VG NB NBD PB VREF dtm_bias
xcore VDD VSS V1P V1N V2P V2N VG NB RSTG OUTX OUTY RA1 RA2 dtm_core
xdac  VDD VSS NBD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF OUTX OUTY dtm_dac
xota  VDD VSS OUTX OUTY TAP VREFD PB VOUT dtm_ota
xrnet VOUT TAP VREF VREFD VSS GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 GHALF dtm_rnet
xcomp VDD VSS VOUT VREF CLKC Q dtm_comp

* gain trim: the A pair's reset levels and the null current into TAP
xgtest VDD VSS IREF PB VG GEN GTEST GPOL GIR RA1 RA2 TAP GAINCAL dtm_gtest

* calibration FSM in d_cosim: inputs {CLK, RST_N, Q, GAINCAL}, outputs {DONE, CMPEN, RSTG,
* TRIM[5:0], HALF, GEN, GTEST, GPOL, GIR, GTRIM[5:0], GHALF}
acalin  [CLK RST_N Q GAINCAL] [dclk drstn dq dgaincal] dtm_cal_in
acal    [dclk drstn dq dgaincal] [ddone dcmpen drstg dt5 dt4 dt3 dt2 dt1 dt0
+       dhalf dgen dgtest dgpol dgir dg5 dg4 dg3 dg2 dg1 dg0 dghalf] dtm_cal_vlog
acalout [ddone dcmpen drstg dt5 dt4 dt3 dt2 dt1 dt0 dhalf dgen dgtest dgpol dgir
+       dg5 dg4 dg3 dg2 dg1 dg0 dghalf]
+       [fdone fcmpen frstg ft5 ft4 ft3 ft2 ft1 ft0 fhalf fgen fgtest fgpol fgir
+       fg5 fg4 fg3 fg2 fg1 fg0 fghalf]
+       dtm_cal_out

* Give the input bridge one threshold, 0.9 V, with no band. An input inside a band would be
* unknown, and Verilog counts 0->X->1 as two rising edges, so the FSM ran two states a cycle.
.model dtm_cal_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10

* drive the buffers with 0.2 ns edges, logic 1 at the corner's supply
.model dtm_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-10 t_fall=2e-10

* buffer each FSM output with a kit cell, and gate the comparator's clock with the kit's glitch-free gate
* The kit cells are transistor netlists, so the edges and loads on the analog side are real.
xbrstg frstg  VSS VSS VDD VDD RSTG  sky130_fd_sc_hd__buf_1
xbt5   ft5    VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_1
xbt4   ft4    VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
xbt3   ft3    VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
xbt2   ft2    VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
xbt1   ft1    VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
xbt0   ft0    VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_1
xbdone fdone  VSS VSS VDD VDD DONE  sky130_fd_sc_hd__buf_1
xbcmp  fcmpen VSS VSS VDD VDD CMPEN sky130_fd_sc_hd__buf_1
xbhalf fhalf  VSS VSS VDD VDD HALF  sky130_fd_sc_hd__buf_1
xbgen  fgen   VSS VSS VDD VDD GEN   sky130_fd_sc_hd__buf_1
xbgtst fgtest VSS VSS VDD VDD GTEST sky130_fd_sc_hd__buf_1
xbgpol fgpol  VSS VSS VDD VDD GPOL  sky130_fd_sc_hd__buf_1
xbgir  fgir   VSS VSS VDD VDD GIR   sky130_fd_sc_hd__buf_1
xbg5   fg5    VSS VSS VDD VDD GTRIM5 sky130_fd_sc_hd__buf_1
xbg4   fg4    VSS VSS VDD VDD GTRIM4 sky130_fd_sc_hd__buf_1
xbg3   fg3    VSS VSS VDD VDD GTRIM3 sky130_fd_sc_hd__buf_1
xbg2   fg2    VSS VSS VDD VDD GTRIM2 sky130_fd_sc_hd__buf_1
xbg1   fg1    VSS VSS VDD VDD GTRIM1 sky130_fd_sc_hd__buf_1
xbg0   fg0    VSS VSS VDD VDD GTRIM0 sky130_fd_sc_hd__buf_1
xbghlf fghalf VSS VSS VDD VDD GHALF sky130_fd_sc_hd__buf_1
xcgate CLK CMPEN VSS VSS VDD VDD CLKC sky130_fd_sc_hd__dlclkp_1

.ends dtm_top
