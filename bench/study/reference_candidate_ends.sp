Line delay at codes 0 and 31 for the candidate references
* Supply and line input
Vdd vdd 0 {vdd}
Vline line_in 0 pulse(0 {vdd} 1n 300p 300p 3.7n 8n)

* Bias with its trim bits on one source
Vtrim trim 0 0
xvgs trim trim trim trim trim vbn_v vbp_v vdd 0 bias_vgs
xsum trim trim trim trim trim vbn_s vbp_s vdd 0 bias_sum

* Replicas of the reference diodes at nref
Evgs vgs_copy 0 xvgs.nref 0 1
Xvgs_copy vgs_copy vgs_copy 0 0 sg13_lv_nmos w=4u l=2u ng=1
Esum sum_copy 0 xsum.nref 0 1
Xsum_copy sum_copy sum_copy 0 0 sg13_lv_nmos w=4u l=2u ng=1

* Shaping stage, three timed stages and a load stage on each bias
xv_0 line_in v0 vbn_v vbp_v vdd 0 delay_cell
xv_1 v0 v1 vbn_v vbp_v vdd 0 delay_cell
xv_2 v1 v2 vbn_v vbp_v vdd 0 delay_cell
xv_3 v2 v3 vbn_v vbp_v vdd 0 delay_cell
xv_4 v3 v4 vbn_v vbp_v vdd 0 delay_cell
xu_0 line_in u0 vbn_s vbp_s vdd 0 delay_cell
xu_1 u0 u1 vbn_s vbp_s vdd 0 delay_cell
xu_2 u1 u2 vbn_s vbp_s vdd 0 delay_cell
xu_3 u2 u3 vbn_s vbp_s vdd 0 delay_cell
xu_4 u3 u4 vbn_s vbp_s vdd 0 delay_cell

.tran 10p 34n 0 10p

.control
* Read the supply and the reference current
op
let level = v(vdd)
let vgs_ref_ua = -1e6 * i(evgs)
let sum_ref_ua = -1e6 * i(esum)
set supply = "$&level"
print vgs_ref_ua sum_ref_ua
destroy

* Time both codes and scale three stages of both edges to twelve
foreach bit 0 1
  alter vtrim dc = $bit * $supply
  run
  let half = v(vdd)[0] / 2
  let vr = 1
  let vf = 1
  let ur = 1
  let uf = 1
  meas tran vr trig v(v0) val=$&half rise=1 td=17n targ v(v3) val=$&half fall=1 td=17n
  meas tran vf trig v(v0) val=$&half fall=1 td=21n targ v(v3) val=$&half rise=1 td=21n
  meas tran ur trig v(u0) val=$&half rise=1 td=17n targ v(u3) val=$&half fall=1 td=17n
  meas tran uf trig v(u0) val=$&half fall=1 td=21n targ v(u3) val=$&half rise=1 td=21n
  let vgs_line = 4e9 * (vr + vf) / 2
  let sum_line = 4e9 * (ur + uf) / 2
  if $bit = 0
    let vgs_line0_ns = vgs_line
    let sum_line0_ns = sum_line
    print vgs_line0_ns sum_line0_ns
  else
    let vgs_line31_ns = vgs_line
    let sum_line31_ns = sum_line
    print vgs_line31_ns sum_line31_ns
  end
  destroy
end
.endc
.end
