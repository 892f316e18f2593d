* fourpoints.spice: the four full-scale points, shared by the multiply and hold decks.
*
* Included after the deck's own .control block (ngspice runs the blocks in order). The deck
* defines .param t4 = T: the inputs stay at common mode (0.9 V) until T, then take
* (V1, V2) = (+A,+B), (+A,-B), (-A,+B), (-A,-B), A = B = 200 mV, 10 us each (100 ns edges).
* VOUT - VREF is averaged over the last 3 us of each point. Prints
*   out_pp_mv out_pm_mv out_mp_mv out_mm_mv   the four outputs (review R1: the sign chain)
*   k_per_v      (OUT_pp - OUT_pm - OUT_mp + OUT_mm) / (4 A B)

.param a = 0.2 b = 0.2 vcm = 0.9
.csparam t4 = {t4}
.csparam a = {a}
.csparam b = {b}

* V1 = s1p - s1n: +A, +A, -A, -A; V2 = s2p - s2n: +B, -B, +B, -B
vs1p s1p 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm+a/2} {t4+20u} {vcm+a/2} {t4+20.1u} {vcm-a/2})
vs1n s1n 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm-a/2} {t4+20u} {vcm-a/2} {t4+20.1u} {vcm+a/2})
vs2p s2p 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm+b/2} {t4+10u} {vcm+b/2} {t4+10.1u} {vcm-b/2}
+ {t4+20u} {vcm-b/2} {t4+20.1u} {vcm+b/2} {t4+30u} {vcm+b/2} {t4+30.1u} {vcm-b/2})
vs2n s2n 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm-b/2} {t4+10u} {vcm-b/2} {t4+10.1u} {vcm+b/2}
+ {t4+20u} {vcm+b/2} {t4+20.1u} {vcm-b/2} {t4+30u} {vcm-b/2} {t4+30.1u} {vcm+b/2})

.control
setplot tran1
let vo = v(vout) - v(vref)
let o = vector(4)
let i = 0
while i lt 4
  let p1 = t4 + 10u * (i + 1)
  let p0 = p1 - 3u
  meas tran op avg vo from=$&p0 to=$&p1
  let o[i] = op
  let i = i + 1
end
let out_pp_mv = 1e3 * o[0]
let out_pm_mv = 1e3 * o[1]
let out_mp_mv = 1e3 * o[2]
let out_mm_mv = 1e3 * o[3]
let k_per_v = (o[0] - o[1] - o[2] + o[3]) / (4 * a * b)
print out_pp_mv out_pm_mv out_mp_mv out_mm_mv k_per_v
.endc
