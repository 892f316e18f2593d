* fourpoints.spice: the four full-scale points

* The including deck sets t4, the start of the points (after DONE), and includes this file
* after its own .control block, because ngspice runs the blocks in order.
.param a = 0.2 b = 0.2 vcm = 0.9
.csparam t4 = {t4}
.csparam a = {a}
.csparam b = {b}

* step (V1, V2) through (+A,+B), (+A,-B), (-A,+B), (-A,-B) from t4, 10 us each
vs1p s1p 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm+a/2} {t4+20u} {vcm+a/2} {t4+20.1u} {vcm-a/2})
vs1n s1n 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm-a/2} {t4+20u} {vcm-a/2} {t4+20.1u} {vcm+a/2})
vs2p s2p 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm+b/2} {t4+10u} {vcm+b/2} {t4+10.1u} {vcm-b/2}
+ {t4+20u} {vcm-b/2} {t4+20.1u} {vcm+b/2} {t4+30u} {vcm+b/2} {t4+30.1u} {vcm-b/2})
vs2n s2n 0 pwl(0 {vcm} {t4} {vcm} {t4+0.1u} {vcm-b/2} {t4+10u} {vcm-b/2} {t4+10.1u} {vcm+b/2}
+ {t4+20u} {vcm+b/2} {t4+20.1u} {vcm-b/2} {t4+30u} {vcm-b/2} {t4+30.1u} {vcm+b/2})

.control
setplot tran1

* average VOUT - VREF over the last 3 us of each point
let vo = v(vout) - v(vref)
let outputs = vector(4)
let i = 0
while i lt 4
  let t_end = t4 + 10u * (i + 1)
  let t_start = t_end - 3u
  meas tran op avg vo from=$&t_start to=$&t_end
  let outputs[i] = op
  let i = i + 1
end

* print the four outputs and K; offset and single-input terms cancel in K
let out_pp_mv = 1e3 * outputs[0]
let out_pm_mv = 1e3 * outputs[1]
let out_mp_mv = 1e3 * outputs[2]
let out_mm_mv = 1e3 * outputs[3]
let k_per_v = (outputs[0] - outputs[1] - outputs[2] + outputs[3]) / (4 * a * b)
print out_pp_mv out_pm_mv out_mp_mv out_mm_mv k_per_v
.endc
