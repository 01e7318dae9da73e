Line delay at every trim code
* Supply and line input
Vdd vdd 0 {vdd}
Vline line_in 0 pulse(0 {vdd} 1n 300p 300p 3.7n 8n)

* Bias at the code of the loop below
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
xbias t0 t1 t2 t3 t4 vbn vbp vdd 0 bias_rppd

* Shaping stage, three timed stages and a load stage
xs_0 line_in s0 vbn vbp vdd 0 delay_cell
xs_1 s0 s1 vbn vbp vdd 0 delay_cell
xs_2 s1 s2 vbn vbp vdd 0 delay_cell
xs_3 s2 s3 vbn vbp vdd 0 delay_cell
xs_4 s3 s4 vbn vbp vdd 0 delay_cell

* Time step, at most 10 ps for picosecond figures
.tran 10p 34n 0 10p

.control
* Read the supply from a first operating point
op
let level = v(vdd)
set supply = "$&level"
destroy

* Step every code and scale three stages of both edges to twelve
let line_ns = vector(32)
let code = 0
while code < 32
  let b0 = floor(code / 1) - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  alter vt0 dc = b0 * $supply
  alter vt1 dc = b1 * $supply
  alter vt2 dc = b2 * $supply
  alter vt3 dc = b3 * $supply
  alter vt4 dc = b4 * $supply
  run
  let half = v(vdd)[0] / 2
  let r = 1
  let f = 1
  meas tran r trig v(s0) val=$&half rise=1 td=17n targ v(s3) val=$&half fall=1 td=17n
  meas tran f trig v(s0) val=$&half fall=1 td=21n targ v(s3) val=$&half rise=1 td=21n
  let line_ns[code] = 4e9 * (r + f) / 2
  destroy
  let code = code + 1
end
print line_ns
.endc
.end
