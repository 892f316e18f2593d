* dtm_top: dewtrim_multiplier, the whole IP (hand-written; joins the xschem leaves).
*
* VOUT - VREF = K*(V1P-V1N)*(V2P-V2N), K = 10 /V; offset nulled at each release of RST_N by the
* calibration FSM dtm_cal (architecture, Signal path and dtm_cal).
*
* The FSM is logic: it runs in ngspice's d_cosim (Icarus) from the model `dtm_cal_vlog`, which
* the deck that includes this file defines, e.g.
*   .model dtm_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dtm_cal_cosim.vvp"]
* Each FSM output reaches the analog through a kit sky130_fd_sc_hd__buf_1 (transistor netlist),
* and the comparator's clock through the kit's glitch-free gate sky130_fd_sc_hd__dlclkp_1, so
* edges and loads on the analog side are real. The bridges only turn logic levels into the
* buffers' input voltages and the comparator's SR-latch output and the clock into logic.
*
* Ports (architecture, Ports of the IP):
*   VDD VSS          supply, 1.62-1.98 V; VSS is the substrate
*   V1P V1N V2P V2N  inputs, +-200 mV differential full scale, common mode 0.5-1.3 V,
*                    held at common mode from RST_N low until DONE
*   VOUT             output (drive 2 pF); the product is VOUT - VREF
*   VREF             output zero, VDD/2, 2 pF MIM inside dtm_bias; the comparator's other input
*   IREF             1 uA reference current from the SoC (into dtm_bias's nFET diode)
*   CLK              1 MHz calibration clock; may stop after DONE
*   RST_N            power-on reset, low during the supply ramp; each release recalibrates
*   DONE             high once the trim is set
*   RSTG TRIM5..TRIM0 CMPEN Q CLKC  observation only (buffered FSM outputs, comparator)

.subckt dtm_top VDD VSS V1P V1N V2P V2N VOUT VREF IREF CLK RST_N DONE
+ RSTG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMPEN Q CLKC

* ---- analog blocks (xschem leaves) ----
xbias VDD VSS IREF VG NB NBD NBA PB VREF dtm_bias
xcore VDD VSS V1P V1N V2P V2N VG NB RSTG OUTX OUTY dtm_core
xdac  VDD VSS NBD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE OUTX OUTY dtm_dac
xota  VDD VSS OUTX OUTY TAP VREFD PB NBA VOUT dtm_ota
xrnet VOUT TAP VREF VREFD VSS dtm_rnet
xcomp VDD VSS VOUT VREF CLKC Q dtm_comp

* ---- calibration FSM (logic, d_cosim) ----
* input vector  {CLK, RST_N, Q};  output vector {DONE, CMPEN, RSTG, TRIM[5:0]}
acalin  [CLK RST_N Q] [dclk drstn dq] dtm_cal_in
acal    [dclk drstn dq] [ddone dcmpen drstg dt5 dt4 dt3 dt2 dt1 dt0] dtm_cal_vlog
acalout [ddone dcmpen drstg dt5 dt4 dt3 dt2 dt1 dt0]
+       [fdone fcmpen frstg ft5 ft4 ft3 ft2 ft1 ft0] dtm_cal_out
* One logic threshold, 0.9 V, with no band between 0 and 1: an input inside a band would be
* unknown, and Verilog counts 0->X->1 as two rising edges (the FSM then ran two states a cycle).
.model dtm_cal_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10
* Flop-output edges of 0.2 ns into the buffers; logic 1 at the corner's supply.
.model dtm_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-10 t_fall=2e-10

* ---- logic-to-analog buffers and the comparator's clock gate (kit cells) ----
xbrstg frstg  VSS VSS VDD VDD RSTG  sky130_fd_sc_hd__buf_1
xbt5   ft5    VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_1
xbt4   ft4    VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
xbt3   ft3    VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
xbt2   ft2    VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
xbt1   ft1    VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
xbt0   ft0    VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_1
xbdone fdone  VSS VSS VDD VDD DONE  sky130_fd_sc_hd__buf_1
xbcmp  fcmpen VSS VSS VDD VDD CMPEN sky130_fd_sc_hd__buf_1
xcgate CLK CMPEN VSS VSS VDD VDD CLKC sky130_fd_sc_hd__dlclkp_1

.ends dtm_top
