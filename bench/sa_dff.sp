sa_dff timing offset, sense at 1 ps and clock-to-q

* Comparison timing, comparison i has its clk edge at start + i * period
.param start=0.3n period=3n edge=100p release=1.5n
.param lead_0=0 lead_1=0 lead_2=0 lead_3=0 lead_4=0 lead_5=0 lead_6=0
.param stop=6.3n

* Supply
Vdd vdd 0 {vdd}

* Sources, inverted by the shaping inverters
Vclk clk_source 0 pulse({vdd} 0 {start-edge/2} {edge} {edge} {period/2-edge} {period})
Vd d_source 0 pwl(0 {vdd}
+ {start-lead_0-edge/2} {vdd} {start-lead_0+edge/2} 0 {start+release-edge/2} 0 {start+release+edge/2} {vdd}
+ {start+period-lead_1-edge/2} {vdd} {start+period-lead_1+edge/2} 0
+ {start+period+release-edge/2} 0 {start+period+release+edge/2} {vdd}
+ {start+2*period-lead_2-edge/2} {vdd} {start+2*period-lead_2+edge/2} 0
+ {start+2*period+release-edge/2} 0 {start+2*period+release+edge/2} {vdd}
+ {start+3*period-lead_3-edge/2} {vdd} {start+3*period-lead_3+edge/2} 0
+ {start+3*period+release-edge/2} 0 {start+3*period+release+edge/2} {vdd}
+ {start+4*period-lead_4-edge/2} {vdd} {start+4*period-lead_4+edge/2} 0
+ {start+4*period+release-edge/2} 0 {start+4*period+release+edge/2} {vdd}
+ {start+5*period-lead_5-edge/2} {vdd} {start+5*period-lead_5+edge/2} 0
+ {start+5*period+release-edge/2} 0 {start+5*period+release+edge/2} {vdd}
+ {start+6*period-lead_6-edge/2} {vdd} {start+6*period-lead_6+edge/2} 0
+ {start+6*period+release-edge/2} 0 {start+6*period+release+edge/2} {vdd})
Edb db_source 0 vdd d_source 1

* Shaping inverters, one size for every path
Xclk_p clk clk_source vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xclk_n clk clk_source 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
Xd_p d d_source vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xd_n d d_source 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
Xdb_p db db_source vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xdb_n db db_source 0 0 sg13_lv_nmos w=3u l=0.13u ng=1

* Comparator with an inverter load on each output
Xdut d db clk q qb vdd 0 sa_dff
Xq_p q_load q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xq_n q_load q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xqb_p qb_load qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xqb_n qb_load qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* Time step capped at 2 ps, since a 10 ps cap moved the offset by 0.7 ps against a 2 ps cap
.param time_step=2p
.tran {time_step} {stop} 0 {time_step}

.control
* Set the comparison timing from here
* The tester's clk is the buffered tap node, whose period is the SUT period of 3 to 5 ns, so the bench
* runs at the shortest of them, where clk is high for 1.5 ns.
let start = 0.3e-9
let period = 3e-9
let release = period / 2
let read_margin = 50e-12
let window = period / 4
alterparam start = $&start
alterparam period = $&period
alterparam release = $&release

* Hold every stored figure in the constant plot, which outlives each run
let supply = 0
let steps = 17
let step_lead = vector(steps)
let step_source = vector(steps)
let step_q = vector(steps)
let step_qb = vector(steps)
let lead_q = vector(2)
let lead_qb = vector(2)
let lag_q = vector(2)
let lag_qb = vector(2)
let pin_lead_q = 0
let pin_lead_qb = 0
let pin_lag_q = 0
let pin_lag_qb = 0
let clkq_rise = vector(2) * 0 + 1
let clkq_fall = vector(2) * 0 + 1
let sense_target = vector(6)
let source_leads = vector(6)
let sense_pin = vector(6) * 0 + 1000
let sense_pass = 0
let path_found = 0
let offset_found = 1000
let low = -150e-12
let high = 150e-12
let source_lead = 0
let index = 0

* Bisect the source lead of comparison 1, which follows a decision of 0 in comparison 0
* The first two runs are the ends of the bracket, then each run halves it.
alterparam lead_0 = -300p
while index lt steps
  let source_lead = (low + high) / 2
  if index eq 0
    let source_lead = low
  end
  if index eq 1
    let source_lead = high
  end
  alterparam lead_1 = $&source_lead
  let stop_time = start + 2 * period
  alterparam stop = $&stop_time
  reset
  run
  let supply = v(vdd)[0]
  let half = supply / 2
  let edge_time = start + period
  let from = edge_time - window
  let read_time = edge_time + period - read_margin
  let clk_cross = 1
  let d_cross = 0
  let q_read = half
  let qb_read = half
  meas tran clk_cross when v(clk)=$&half rise=1 td=$&from
  meas tran d_cross when v(d)=v(db) rise=1 td=$&from
  meas tran q_read find v(q) at=$&read_time
  meas tran qb_read find v(qb) at=$&read_time
  let pin_lead = 1e12 * (clk_cross - d_cross)
  let step_lead[index] = pin_lead
  let step_source[index] = 1e12 * source_lead
  let step_q[index] = q_read
  let step_qb[index] = qb_read
  echo bisection: run $&index pin lead $&pin_lead ps q $&q_read qb $&qb_read
  if index gt 1
    if q_read gt half
      let high = source_lead
    else
      let low = source_lead
    end
  end
  let index = index + 1
end

* Judge the bisection before the sense run needs its result
.include sa_dff_picks.ctl
let offset_found = offset_ps
let path_found = path_ps
echo bisection: offset $&offset_found ps, source to pin $&path_found ps spread $&path_spread ps, $&offset_undecided undecided runs inside the bracket

* Run the sense comparisons in the worst order, each lead after a 0 and each lag after a 1
* Comparison 0 lags by 300 ps to start from a 0, 1 to 4 sit 1 ps about the offset, and 5 and 6 take 1 ps
* literally. The path from source to pin moves with the lead, so each further pass, up to four, corrects
* every source lead by the error that the last pass measured at the pins.
if abs(offset_found) lt 200
  let sense_target[0] = offset_found + 1
  let sense_target[1] = offset_found - 1
  let sense_target[2] = offset_found + 1
  let sense_target[3] = offset_found - 1
  let sense_target[4] = 1
  let sense_target[5] = -1
  let source_leads = sense_target - path_found
  let sense_pass = 1
  while sense_pass le 4
    let comparison = 1
    while comparison lt 7
      let source_lead = 1e-12 * source_leads[comparison - 1]
      alterparam lead_$&comparison = $&source_lead
      let comparison = comparison + 1
    end
    let stop_time = start + 7 * period
    alterparam stop = $&stop_time
    reset
    run
    let half = v(vdd)[0] / 2
    let comparison = 1
    while comparison lt 7
      let edge_time = start + comparison * period
      let from = edge_time - window
      let read_time = edge_time + period - read_margin
      let clk_cross = 1
      let d_cross = 0
      let q_read = half
      let qb_read = half
      let delay = 1
      meas tran clk_cross when v(clk)=$&half rise=1 td=$&from
      meas tran d_cross when v(d)=v(db) rise=1 td=$&from
      meas tran q_read find v(q) at=$&read_time
      meas tran qb_read find v(qb) at=$&read_time
      let pin_lead = 1e12 * (clk_cross - d_cross)
      let sense_pin[comparison - 1] = pin_lead
      echo sense: pass $&sense_pass comparison $&comparison pin lead $&pin_lead ps q $&q_read qb $&qb_read
      if comparison eq 1
        let rise_low = 0.1 * 2 * half
        let rise_high = 0.9 * 2 * half
        let edge_d = 0
        let edge_clk = 0
        meas tran edge_d trig v(d) val=$&rise_low rise=1 td=$&from targ v(d) val=$&rise_high rise=1 td=$&from
        meas tran edge_clk trig v(clk) val=$&rise_low rise=1 td=$&from targ v(clk) val=$&rise_high rise=1 td=$&from
        let edge_d = 1e12 * edge_d
        let edge_clk = 1e12 * edge_clk
        echo sense: pin edges from 10 to 90 %, d $&edge_d ps, clk $&edge_clk ps
      end
      if comparison eq 1 or comparison eq 3
        meas tran delay trig v(clk) val=$&half rise=1 td=$&from targ v(q) val=$&half rise=1 td=$&from
        let pair = (comparison - 1) / 2
        let lead_q[pair] = q_read
        let lead_qb[pair] = qb_read
        let clkq_rise[pair] = delay
      end
      if comparison eq 2 or comparison eq 4
        meas tran delay trig v(clk) val=$&half rise=1 td=$&from targ v(q) val=$&half fall=1 td=$&from
        let pair = (comparison - 2) / 2
        let lag_q[pair] = q_read
        let lag_qb[pair] = qb_read
        let clkq_fall[pair] = delay
      end
      if comparison eq 5
        let pin_lead_q = q_read
        let pin_lead_qb = qb_read
      end
      if comparison eq 6
        let pin_lag_q = q_read
        let pin_lag_qb = qb_read
      end
      let comparison = comparison + 1
    end
    let sense_error = vecmax(abs(sense_pin - sense_target))
    echo sense: pass $&sense_pass misses its pin leads by at most $&sense_error ps
    if sense_error le 0.05
      break
    end
    let source_leads = source_leads + sense_target - sense_pin
    let sense_pass = sense_pass + 1
  end
end

* Judge every figure
.include sa_dff_picks.ctl

* Report each comparison and the picks
let sense_lead_1 = lead_decision[0]
let sense_lead_2 = lead_decision[1]
let sense_lag_1 = lag_decision[0]
let sense_lag_2 = lag_decision[1]
print sense_lead_1 sense_lag_1 sense_lead_2 sense_lag_2
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc

.end
