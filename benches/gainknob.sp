* gainknob: dtm_rnet's gain code, GTRIM and GHALF

* hold VOUT and VREF at mid-supply and drive the code bits at 0 or VDD
.csparam vhigh = {vdd}
vsup vdd 0 dc {vdd}
vvout vout 0 dc {vdd/2} ac 1
vvref vref 0 dc {vdd/2}
vgt5 gt5 0 dc {vdd}
vgt4 gt4 0 dc 0
vgt3 gt3 0 dc 0
vgt2 gt2 0 dc 0
vgt1 gt1 0 dc 0
vgt0 gt0 0 dc 0
vgth gth 0 dc {vdd}

xrnet vout tap vref vrefd 0 gt5 gt4 gt3 gt2 gt1 gt0 gth dtm_rnet

* load TAP and VREFD with pair 2 of dtm_ota
* The tap pole is set by this gate against CLEAD, so the pair is the kit's device at its corner.
* Its tail is ideal and its drains sit at the load mirror's 0.5 V.
itail vdd s2 dc 3u
xrs2a s2 e2a 0 sky130_fd_pr__res_high_po W=2 L=30
xrs2b s2 e2b 0 sky130_fd_pr__res_high_po W=2 L=30
xm2a da tap e2a vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xm2b da vrefd e2b vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
vda da 0 dc 0.5

.control
set num_threads=1
save vout tap vref vrefd vvout#branch xrnet.tf5 xrnet.tf4 xrnet.tfh

* sweep the gain of both dividers over every code, GHALF low (g0, gq0) and high (g1, gq1)
let g0 = vector(64)
let g1 = vector(64)
let gq0 = vector(64)
let gq1 = vector(64)
let seg5 = 0
let segh = 0
let lock_error_0c_pct = 0
let ron_share_0c_pct = 0
let code = 0
while code lt 64
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  foreach b 5 4 3 2 1 0
    let level = bit$b*vhigh
    alter vgt$b dc = $&level
  end
  let half = 0
  while half lt 2
    let level = half*vhigh
    alter vgth dc = $&level
    op
    if half eq 0
      let g0[code] = v(vout)/v(tap)
      let gq0[code] = v(vref)/v(vrefd)
    else
      let g1[code] = v(vout)/v(tap)
      let gq1[code] = v(vref)/v(vrefd)
    end
    let half = half + 1
  end
  let code = code + 1
end
echo "gainknob: 64 codes swept with GHALF low and high"

* print the gain at the locked code and the span
let g_code32 = g1[32]
let g_ratio_lo = g0[0]/g_code32
let g_ratio_hi = g1[63]/g_code32
echo "g_code32 = $&g_code32"
echo "g_ratio_lo = $&g_ratio_lo"
echo "g_ratio_hi = $&g_ratio_hi"

* compare the locked arm with 2 of the upper arm's 16.5 units
let lock_error_pct = 100*(16.5/(2*(g_code32 - 1)) - 1)
echo "lock_error_pct = $&lock_error_pct"

* judge the steps in the lower arm's share x = 1/(G - 1), which the segments make linear in the code
* A step is judged against the end-point LSB of its own GHALF row.
let x0 = 1/(g0 - 1)
let x1 = 1/(g1 - 1)
let lsb0 = (x0[0] - x0[63])/63
let lsb1 = (x1[0] - x1[63])/63
let dnl_min_lsb = 1e3
let dnl_max_lsb = -1e3
let dnl_min_code = -1
let code = 0
while code lt 63
  let d0 = (x0[code] - x0[code+1])/lsb0 - 1
  let d1 = (x1[code] - x1[code+1])/lsb1 - 1
  foreach d d0 d1
    if $d lt dnl_min_lsb
      let dnl_min_lsb = $d
      let dnl_min_code = code + 1
    end
    if $d gt dnl_max_lsb
      let dnl_max_lsb = $d
    end
  end
  let code = code + 1
end
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_min_code = $&dnl_min_code"

* find the LSB in K at code 32 from the end-point line
let lsb_pct_mid = 100*lsb1/(x1[32]*x1[32]*g_code32)
echo "lsb_pct_mid = $&lsb_pct_mid"

* find the half step at every code and print as half_lsb the one farthest from 0.5
let halfstep = (x0 - x1)/lsb1
let half_lsb_min = vecmin(halfstep)
let half_lsb_max = vecmax(halfstep)
let half_lsb = half_lsb_max
if abs(half_lsb_min - 0.5) gt abs(half_lsb_max - 0.5)
  let half_lsb = half_lsb_min
end
echo "half_lsb = $&half_lsb"
echo "half_lsb_min = $&half_lsb_min"
echo "half_lsb_max = $&half_lsb_max"

* compare the output zero VREF G/Gq with its value at the locked code
let zero0 = v(vref)*g0/gq0
let zero1 = v(vref)*g1/gq1
let zero32 = v(vref)*g1[32]/gq1[32]
let zero_shift_mv = 1e3*max(vecmax(abs(zero0 - zero32)), vecmax(abs(zero1 - zero32)))
echo "zero_shift_mv = $&zero_shift_mv"

* measure the segments of GT5 (code 31) and GTH (code 32, GHALF low) with their switches off
alter vgt5 dc = 0
foreach b 4 3 2 1 0
  alter vgt$b dc = $&vhigh
end
alter vgth dc = $&vhigh
op
let seg5 = (v(xrnet.tf5) - v(xrnet.tf4))/(-i(vvout))
alter vgt5 dc = $&vhigh
foreach b 4 3 2 1 0
  alter vgt$b dc = 0
end
alter vgth dc = 0
op
let segh = v(xrnet.tfh)/(-i(vvout))

* find the on-resistance of MTF5 and MTFH and their share of the arm at the locked code
alter vgth dc = $&vhigh
op
let arm = v(tap)/(-i(vvout))
let par5 = (v(xrnet.tf5) - v(xrnet.tf4))/(-i(vvout))
let parh = v(xrnet.tfh)/(-i(vvout))
let ron5_ohm = 1/(1/par5 - 1/seg5)
let ronh_ohm = 1/(1/parh - 1/segh)
let ron_share_pct = 100*(par5 + parh)/arm
echo "ron5_ohm = $&ron5_ohm"
echo "ronh_ohm = $&ronh_ohm"
echo "ron_share_pct = $&ron_share_pct"

* measure TAP/VOUT at 2 MHz against DC at the locked code
ac dec 20 10 10meg
let hmag = mag(v(tap)/v(vout))
let hph = 180/pi*cph(v(tap)/v(vout))
meas ac mag2m find hmag at=2meg
meas ac ph2m find hph at=2meg
let tap_mag_2mhz_pct = 100*(mag2m/hmag[0] - 1)
let tap_phase_2mhz_deg = ph2m - hph[0]
echo "tap_mag_2mhz_pct = $&tap_mag_2mhz_pct"
echo "tap_phase_2mhz_deg = $&tap_phase_2mhz_deg"

* repeat the locked arm at 0 and 85 C for the drift of its ratio to the upper arm
* This runs last because it leaves the circuit at 85 C.
option temp=0
op
let lock_error_0c_pct = 100*(16.5/(2*(v(vout)/v(tap) - 1)) - 1)
let ron_share_0c_pct = 100*(v(xrnet.tf5) - v(xrnet.tf4) + v(xrnet.tfh))/v(tap)
option temp=85
op
let lock_error_85c_pct = 100*(16.5/(2*(v(vout)/v(tap) - 1)) - 1)
let ron_share_85c_pct = 100*(v(xrnet.tf5) - v(xrnet.tf4) + v(xrnet.tfh))/v(tap)
let ratio_drift_pct = lock_error_85c_pct - lock_error_0c_pct
echo "lock_error_0c_pct = $&lock_error_0c_pct"
echo "lock_error_85c_pct = $&lock_error_85c_pct"
echo "ron_share_0c_pct = $&ron_share_0c_pct"
echo "ron_share_85c_pct = $&ron_share_85c_pct"
echo "ratio_drift_pct = $&ratio_drift_pct"
.endc
.end
