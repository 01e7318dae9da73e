# Spec dict that gives nmos_ringed a PMOS

set primitives [dict create]

dict set primitives nmos_ringed {
    ports {vss}
    devices {
        pull {type sg13_lv_pmos w 1.0 l 0.13 nf 2 d out g in s vdd b vdd}
    }
}
