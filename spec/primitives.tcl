# Primitive specification dicts

# Units are um. A MOS device gives the width of one finger (w) and its finger
# count (nf), so its total width is w * nf. A cap_cmim gives its plate sides.

set primitives [dict create]

dict set primitives guard_ring {
    ports {vss vdd}
    ring_width 0.62
    well_overlap 0.31
    spacing 0.5
    inner {w 6.0 h 4.0}
}

dict set primitives delay_cell {
    ports {in out vbn vbp vdd vss}
    devices {
        starve_p {type sg13_lv_pmos w 4.0 l 0.30 nf 8 d np g vbp s vdd b vdd}
        input_p  {type sg13_lv_pmos w 4.0 l 0.13 nf 4 d out g in s np b vdd}
        input_n  {type sg13_lv_nmos w 4.0 l 0.13 nf 2 d out g in s nn b vss}
        starve_n {type sg13_lv_nmos w 4.0 l 0.30 nf 3 d nn g vbn s vss b vss}
    }
    load {type cap_cmim w 7.4 l 7.4 count 1 top out bottom vss}
}

dict set primitives cap_array {
    ports {a b en vss}
    unit {type cap_cmim w 1.40 l 1.40}
    switch {type sg13_lv_nmos w 1.0 l 0.13 nf 1}
    units {a b}
    dummies 2
}
