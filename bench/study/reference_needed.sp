Reference current that each line delay needs
* Supply, line input and ideal reference current
Vdd vdd 0 {vdd}
Vline line_in 0 pulse(0 {vdd} 1n 300p 300p 3.7n 8n)
Iref vdd nref 9u

* Trim bits, the top one on its own source
Vlow low 0 0
Vtop top 0 0
xbias low low low low top nref vbn vbp vdd 0 bias_fed

* Shaping stage, three timed stages and a load stage
xs_0 line_in s0 vbn vbp vdd 0 delay_cell
xs_1 s0 s1 vbn vbp vdd 0 delay_cell
xs_2 s1 s2 vbn vbp vdd 0 delay_cell
xs_3 s2 s3 vbn vbp vdd 0 delay_cell
xs_4 s3 s4 vbn vbp vdd 0 delay_cell

.tran 10p 34n 0 10p

.control
op
let level = v(vdd)
set supply = "$&level"
destroy

* Search each code's current in log space, codes 31, 15 and 0
let need_ua = vector(3)
let low_bits = vector(3)
let top_bits = vector(3)
let goal = vector(3)
let low_bits[0] = 1
let top_bits[0] = 1
let goal[0] = 2.7
let low_bits[1] = 1
let top_bits[1] = 0
let goal[1] = 4
let low_bits[2] = 0
let top_bits[2] = 0
let goal[2] = 5.2
let result = vector(2)
let case = 0
while case < 3
  let bl = low_bits[case]
  let bt = top_bits[case]
  alter vlow dc = bl * $supply
  alter vtop dc = bt * $supply
  let current = 9e-6
  let last_current = 0
  let last_line = 0
  let step = 0
  while step < 8
    let amps = current
    alter iref dc = $&amps
    run
    let half = v(vdd)[0] / 2
    let r = 1
    let f = 1
    meas tran r trig v(s0) val=$&half rise=1 td=17n targ v(s3) val=$&half fall=1 td=17n
    meas tran f trig v(s0) val=$&half fall=1 td=21n targ v(s3) val=$&half rise=1 td=21n
    let result[0] = 4e9 * (r + f) / 2
    destroy
    let line = result[0]
    if step = 0
      let slope = -1
    else
      let slope = ln(line / last_line) / ln(current / last_current)
    end
    let last_current = current
    let last_line = line
    let step = step + 1
    if abs(line - goal[case]) < 0.0005
      let step = 9
    else
      let current = current * exp(ln(goal[case] / line) / slope)
    end
  end
  echo "case $&case line $&last_line ns at $&last_current A"
  let need_ua[case] = 1e6 * last_current
  let case = case + 1
end
let need31_ua = need_ua[0]
let need15_ua = need_ua[1]
let need0_ua = need_ua[2]
print need31_ua need15_ua need0_ua
.endc
.end
