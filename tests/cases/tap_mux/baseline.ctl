* Valid inputs for the tap_mux picks, codes 0 1 2
let supply = 1.2
compose en_codes values 0 1 2
compose en_levels values 0 0 0 0 0 0 0 1.2 0 0 0 0 0 0 1.2 1.2 0 0 0 0 0
compose settle_delays values 50e-12 80e-12
compose glitch_swings values 0.01 0.01 0.01 0.05 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.01
let sut_rise = 90e-12
let sut_fall = 100e-12
let loop_rise = 95e-12
let loop_fall = 105e-12
* compose reads a minus sign between values as a subtraction, so negative samples are set one by one
compose hold_wave values 0.02 0 0.01 1.0 0
let hold_wave[1] = -0.03
let hold_wave[4] = -1.0
compose hold_mask values 1 1 1 0 0
