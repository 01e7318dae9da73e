bias_rppd trim DAC currents, decoupling, noise and line reach

* Supply
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* Cell under trim, bits set by the code loop below
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
xdut trim0 trim1 trim2 trim3 trim4 vbn vbp vdd 0 bias_rppd

* Replicas of the starving devices, drains held at vdd/2
Vsense_n half drain_n 0
Xreplica_n drain_n vbn 0 0 sg13_lv_nmos w=12u l=0.30u ng=3
Vsense_p half drain_p 0
Xreplica_p drain_p vbp vdd vdd sg13_lv_pmos w=32u l=0.30u ng=8

* Replica of the reference diode, driven at the cell's reference node
Ereference gate_ref 0 xdut.nref 0 1
Vsense_ref gate_ref drain_ref 0
Xreplica_ref drain_ref gate_ref 0 0 sg13_lv_nmos w=4u l=2u ng=1

* Two unloaded cells at code 15, an AC current into one line of each
xline_n vdd vdd vdd vdd 0 line_n_vbn line_n_vbp vdd 0 bias_rppd
xline_p vdd vdd vdd vdd 0 line_p_vbn line_p_vbp vdd 0 bias_rppd
Iprobe_n 0 line_n_vbn dc 0 ac 1
Iprobe_p 0 line_p_vbp dc 0 ac 1

* Input source that .noise asks for, coupled to nothing
Vnoise_input noise_input 0 dc 0 ac 1

* Two more cells at codes 31 and 0, each biasing a chain of stages
* Each chain has a shaping stage, three measured stages and a load stage.
Vline line_in 0 pulse(0 {vdd} 1n 300p 300p 2.7n 6n)
xreach_31 vdd vdd vdd vdd vdd vbn_31 vbp_31 vdd 0 bias_rppd
xreach_0 0 0 0 0 0 vbn_0 vbp_0 vdd 0 bias_rppd
xfast_0 line_in fast0 vbn_31 vbp_31 vdd 0 delay_cell
xfast_1 fast0 fast1 vbn_31 vbp_31 vdd 0 delay_cell
xfast_2 fast1 fast2 vbn_31 vbp_31 vdd 0 delay_cell
xfast_3 fast2 fast3 vbn_31 vbp_31 vdd 0 delay_cell
xfast_4 fast3 fast4 vbn_31 vbp_31 vdd 0 delay_cell
xslow_0 line_in slow0 vbn_0 vbp_0 vdd 0 delay_cell
xslow_1 slow0 slow1 vbn_0 vbp_0 vdd 0 delay_cell
xslow_2 slow1 slow2 vbn_0 vbp_0 vdd 0 delay_cell
xslow_3 slow2 slow3 vbn_0 vbp_0 vdd 0 delay_cell
xslow_4 slow3 slow4 vbn_0 vbp_0 vdd 0 delay_cell

* Columns of the block on both lines
xfast_column_0 fast0 fast1 0 column_load
xfast_column_1 fast1 fast2 0 column_load
xfast_column_2 fast2 fast3 0 column_load
xfast_column_3 fast3 fast4 0 column_load
xslow_column_0 slow0 slow1 0 column_load
xslow_column_1 slow1 slow2 0 column_load
xslow_column_2 slow2 slow3 0 column_load
xslow_column_3 slow3 slow4 0 column_load
.include column_load.sp

* Time step, at most 10 ps for picosecond figures
.param time_step=10p
.tran {time_step} 20n 0 {time_step}

.control
let codes = 32
let current_n = vector(codes)
let current_p = vector(codes)
let current_ref = 0

* Read the supply from a first operating point
op
let level = v(vdd)
set supply = "$&level"
destroy

* Step the code, one operating point each
let code = 0
while code < codes
  let bit0 = floor(code / 1) - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  alter vtrim0 dc = bit0 * $supply
  alter vtrim1 dc = bit1 * $supply
  alter vtrim2 dc = bit2 * $supply
  alter vtrim3 dc = bit3 * $supply
  alter vtrim4 dc = bit4 * $supply
  op
  let current_n[code] = i(vsense_n)
  let current_p[code] = -i(vsense_p)
  if code = 15
    let current_ref = i(vsense_ref)
  end
  destroy
  let code = code + 1
end

* Pick the least steps and the lesser range
.include bias_rppd_picks.ctl

* Report the currents
let n_i0_ua = 1e6 * current_n[0]
let n_i15_ua = 1e6 * current_n[15]
let n_i31_ua = 1e6 * current_n[31]
let p_i0_ua = 1e6 * current_p[0]
let p_i15_ua = 1e6 * current_p[15]
let p_i31_ua = 1e6 * current_p[31]
let ref_ua = 1e6 * current_ref
print n_i0_ua n_i15_ua n_i31_ua
print p_i0_ua p_i15_ua p_i31_ua
print ref_ua
print step_n_pct step_p_pct step_min_pct
print range_n range_p range_min

* Take each line's capacitance from its admittance at 1 GHz
* The diode's 1/gm is about 2 kOhm against 40 Ohm of 4 pF, and Im(Y)/w is exact for any conductance in parallel.
let decouple_n_pf = 0
let decouple_p_pf = 0
ac lin 1 1g 1g
let admittance_n = imag(1 / v(line_n_vbn)) / (2 * pi * real(frequency))
let admittance_p = imag(1 / v(line_p_vbp)) / (2 * pi * real(frequency))
let found_n = 1e12 * admittance_n
let found_p = 1e12 * admittance_p
set value_n = "$&found_n"
set value_p = "$&found_p"
destroy
if $value_n > 0
  let decouple_n_pf = $value_n
end
if $value_p > 0
  let decouple_p_pf = $value_p
end
print decouple_n_pf decouple_p_pf

* Take spot noise densities at three frequencies, in nV per root hertz
foreach line n p
  foreach spot 10k 1meg 100meg
    noise v(line_{$line}_vb{$line}) vnoise_input lin 1 $spot $spot
    let density = 1e9 * onoise_spectrum
    set value = "$&density"
    destroy all
    let {$line}_noise_{$spot}_nv = $value
  end
end
print n_noise_10k_nv n_noise_1meg_nv n_noise_100meg_nv
print p_noise_10k_nv p_noise_1meg_nv p_noise_100meg_nv

* Integrate the noise from 1 kHz to 10 GHz, in uV rms
foreach line n p
  noise v(line_{$line}_vb{$line}) vnoise_input dec 10 1k 10g
  let total = 1e6 * onoise_total
  set value = "$&total"
  destroy all
  let {$line}_noise_uv = $value
end
print n_noise_uv p_noise_uv

* Time the chains on the fifth and sixth input edges, after four preconditioning edges
run
let half = v(vdd)[0] / 2
let rise_31 = 1
let fall_31 = 1
let rise_0 = -1
let fall_0 = -1
meas tran rise_31 trig v(fast0) val=$&half rise=1 td=16n targ v(fast3) val=$&half fall=1 td=16n
meas tran fall_31 trig v(fast0) val=$&half fall=1 td=13n targ v(fast3) val=$&half rise=1 td=13n
meas tran rise_0 trig v(slow0) val=$&half rise=1 td=16n targ v(slow3) val=$&half fall=1 td=16n
meas tran fall_0 trig v(slow0) val=$&half fall=1 td=13n targ v(slow3) val=$&half rise=1 td=13n

* Scale three stages of both edges to the twelve-stage line
.include bias_rppd_line.ctl
print line_code31_ns line_code0_ns
.endc

.end
