bias_rppd start-up from a supply ramp

* Steady supply and a supply ramped from 0 over 1 us
.param ramp_time=1u
Vdd vdd 0 {vdd}
Vramp ramp 0 pwl(0 0 {ramp_time} {vdd})

* Cells on each supply, trim code 31
xsteady vdd vdd vdd vdd vdd steady_vbn steady_vbp vdd 0 bias_rppd
xramped ramp ramp ramp ramp ramp ramped_vbn ramped_vbp ramp 0 bias_rppd

* Replicas of the reference diode, driven at each cell's reference node
Esteady steady_gate 0 xsteady.nref 0 1
Vsense_steady steady_gate steady_drain 0
Xreplica_steady steady_drain steady_gate 0 0 sg13_lv_nmos w=4u l=2u ng=1
Eramped ramped_gate 0 xramped.nref 0 1
Vsense_ramped ramped_gate ramped_drain 0
Xreplica_ramped ramped_drain ramped_gate 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
* Ramp, then wait 2 us
tran 2n 3u 0 10n
let steady_current = -1
let ramped_current = -1
meas tran steady_current find i(vsense_steady) at=3u
meas tran ramped_current find i(vsense_ramped) at=3u

* Compare the ramped cell with the steady one
.include bias_rppd_start.ctl
let reference_ua = 1e6 * steady_current
print reference_ua start_pct
.endc

.end
