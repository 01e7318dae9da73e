Line delay at codes 0 and 31 for the present reference
* Supply and line input
Vdd vdd 0 {vdd}
Vline line_in 0 pulse(0 {vdd} 1n 300p 300p 3.7n 8n)

* Bias with its trim bits on one source
Vtrim trim 0 0
xbias trim trim trim trim trim vbn vbp vdd 0 bias_rppd

* Replica of the reference diode at nref
Eref ref_copy 0 xbias.nref 0 1
Xref_copy ref_copy ref_copy 0 0 sg13_lv_nmos w=4u l=2u ng=1

* Shaping stage, three timed stages and a load stage
xs_0 line_in s0 vbn vbp vdd 0 delay_cell
xs_1 s0 s1 vbn vbp vdd 0 delay_cell
xs_2 s1 s2 vbn vbp vdd 0 delay_cell
xs_3 s2 s3 vbn vbp vdd 0 delay_cell
xs_4 s3 s4 vbn vbp vdd 0 delay_cell

.tran 10p 34n 0 10p

.control
* Read the supply and the reference current
op
let level = v(vdd)
let ref_ua = -1e6 * i(eref)
set supply = "$&level"
print ref_ua
destroy

* Time both codes and scale three stages of both edges to twelve
foreach bit 0 1
  alter vtrim dc = $bit * $supply
  run
  let half = v(vdd)[0] / 2
  let r = 1
  let f = 1
  meas tran r trig v(s0) val=$&half rise=1 td=17n targ v(s3) val=$&half fall=1 td=17n
  meas tran f trig v(s0) val=$&half fall=1 td=21n targ v(s3) val=$&half rise=1 td=21n
  let line = 4e9 * (r + f) / 2
  if $bit = 0
    let line0_ns = line
    print line0_ns
  else
    let line31_ns = line
    print line31_ns
  end
  destroy
end
.endc
.end
