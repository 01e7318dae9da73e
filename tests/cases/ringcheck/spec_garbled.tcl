# Spec dict cut off inside a device

set primitives [dict create]

dict set primitives nmos_ringed {
    devices {
        pull {type sg13_lv_nmos w 1.0
