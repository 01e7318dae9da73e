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

# Delay stage, as wide as cap_array so that the line's stages abut at its pitch
dict set primitives delay_cell {
    ports {in out vbn vbp vdd vss}
    pitch 17.60
    devices {
        starve_p {type sg13_lv_pmos w 16.0 l 0.30 nf 2 d np g vbp s vdd b vdd}
        input_p  {type sg13_lv_pmos w 8.0  l 0.13 nf 2 d out g in s np b vdd}
        input_n  {type sg13_lv_nmos w 8.0  l 0.13 nf 1 d out g in s nn b vss}
        starve_n {type sg13_lv_nmos w 12.0 l 0.30 nf 1 d nn g vbn s vss b vss}
    }
    load {type cap_cmim w 5.4 l 5.4 count 1 top out bottom vss}
}

dict set primitives cap_array {
    ports {a b en vss}
    unit {type cap_cmim w 1.40 l 1.40}
    switch {type sg13_lv_nmos w 1.0 l 0.13 nf 1}
    units {a b}
    dummies 2
}

dict set primitives cap_fine {
    ports {a b en vss}
    unit {type cap_cmim w 1.15 l 1.15}
    switch {type sg13_lv_nmos w 1.2 l 0.13 nf 1}
    units {a b}
    dummies 2
}

# Groups of fine unit pairs, one switch for each port's units of the group
# Each group takes cap_fine's unit, and its switch is group times as wide, so
# R_on C stays that of one unit. dummies counts the whole cell, two in every row.
set primitives [apply {{primitives} {
    foreach group {2 4} {
        set fine [dict get $primitives cap_fine]
        dict set fine switch w [expr {$group * [dict get $fine switch w]}]
        dict set fine group $group
        dict set fine dummies [expr {$group * [dict get $fine dummies]}]
        dict set primitives cap_fine$group $fine
    }
    return $primitives
}} $primitives]

# Inverter pair
dict set primitives inv_pair_cc {
    ports {in_a out_a in_b out_b vdd vss}
    devices {
        nmos_a    {type sg13_lv_nmos w 2.0 l 0.13 nf 4 d out_a g in_a s vss b vss}
        pmos_a    {type sg13_lv_pmos w 4.0 l 0.13 nf 4 d out_a g in_a s vdd b vdd}
        nmos_b    {type sg13_lv_nmos w 2.0 l 0.13 nf 4 d out_b g in_b s vss b vss}
        pmos_b    {type sg13_lv_pmos w 4.0 l 0.13 nf 4 d out_b g in_b s vdd b vdd}
        dummy_n_1 {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d vss g vss s vss b vss}
        dummy_n_2 {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d vss g vss s vss b vss}
        dummy_p_1 {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d vdd g vdd s vdd b vdd}
        dummy_p_2 {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d vdd g vdd s vdd b vdd}
    }
}

# Bias reference and trim DAC
dict set primitives bias_rppd {
    ports {trim0 trim1 trim2 trim3 trim4 vbn vbp vdd vss}
    devices {
        reference        {type sg13_lv_nmos w 4.0  l 2.0  nf 1 d nref  g nref  s vss   b vss}
        reference_wide   {type sg13_lv_nmos w 8.0  l 2.0  nf 2 d pgate g nref  s degen b vss}
        load_p           {type sg13_lv_pmos w 4.0  l 1.0  nf 1 d pgate g pgate s vdd   b vdd}
        source_p         {type sg13_lv_pmos w 4.0  l 1.0  nf 1 d nref  g pgate s vdd   b vdd}
        start_pull       {type sg13_lv_pmos w 0.5  l 5.0  nf 1 d start g nref  s vdd   b vdd}
        start_sense      {type sg13_lv_nmos w 2.0  l 1.0  nf 1 d start g nref  s vss   b vss}
        start_kick       {type sg13_lv_nmos w 1.0  l 0.5  nf 1 d pgate g start s vss   b vss}
        mirror_base      {type sg13_lv_nmos w 4.0  l 2.0  nf 2 d mbase g nref  s vss   b vss}
        mirror_base_pair {type sg13_lv_nmos w 1.16 l 2.0  nf 1 d mbase g nref  s vss   b vss}
        mirror_4         {type sg13_lv_nmos w 4.0  l 2.0  nf 4 d m4    g nref  s vss   b vss}
        mirror_3         {type sg13_lv_nmos w 4.0  l 2.0  nf 2 d m3    g nref  s vss   b vss}
        mirror_2         {type sg13_lv_nmos w 4.0  l 2.0  nf 1 d m2    g nref  s vss   b vss}
        mirror_1         {type sg13_lv_nmos w 2.19 l 2.0  nf 1 d m1    g nref  s vss   b vss}
        mirror_0         {type sg13_lv_nmos w 1.16 l 2.0  nf 1 d m0    g nref  s vss   b vss}
        switch_base      {type sg13_lv_nmos w 2.5  l 0.13 nf 1 d vbp   g vdd   s mbase b vss}
        switch_4         {type sg13_lv_nmos w 4.0  l 0.13 nf 1 d vbp   g trim4 s m4    b vss}
        switch_3         {type sg13_lv_nmos w 2.0  l 0.13 nf 1 d vbp   g trim3 s m3    b vss}
        switch_2         {type sg13_lv_nmos w 1.0  l 0.13 nf 1 d vbp   g trim2 s m2    b vss}
        switch_1         {type sg13_lv_nmos w 0.5  l 0.13 nf 1 d vbp   g trim1 s m1    b vss}
        switch_0         {type sg13_lv_nmos w 0.5  l 0.13 nf 1 d vbp   g trim0 s m0    b vss}
        diode_p          {type sg13_lv_pmos w 4.0  l 0.30 nf 1 d vbp   g vbp   s vdd   b vdd}
        mirror_p         {type sg13_lv_pmos w 4.0  l 0.30 nf 2 d vbn   g vbp   s vdd   b vdd}
        diode_n          {type sg13_lv_nmos w 3.0  l 0.30 nf 1 d vbn   g vbn   s vss   b vss}
    }
    resistors {
        resistor_1 {type rppd w 0.5 l 11.4 ends {degen rmid} bulk vss}
        resistor_2 {type rppd w 0.5 l 11.4 ends {rmid vss} bulk vss}
    }
    capacitors {
        decouple_n {type cap_cmim w 25.0 l 105.565 top vbn bottom vss}
        decouple_p {type cap_cmim w 25.0 l 104.155 top vbp bottom vdd}
    }
}

# Sense-amplifier flip-flop
dict set primitives sa_dff {
    ports {d db clk q qb vdd vss}
    devices {
        tail              {type sg13_lv_nmos w 3.0 l 0.13 nf 2 d tail g clk s vss b vss}
        input_d           {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d side_d g d s tail b vss}
        input_db          {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d side_db g db s tail b vss}
        cross_n_d         {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d latch_d g latch_db s side_d b vss}
        cross_n_db        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d latch_db g latch_d s side_db b vss}
        bridge            {type sg13_lv_nmos w 0.5 l 0.13 nf 1 d side_d g clk s side_db b vss}
        cross_p_d         {type sg13_lv_pmos w 0.6 l 0.13 nf 1 d latch_d g latch_db s vdd b vdd}
        cross_p_db        {type sg13_lv_pmos w 0.6 l 0.13 nf 1 d latch_db g latch_d s vdd b vdd}
        precharge_d       {type sg13_lv_pmos w 0.6 l 0.13 nf 1 d latch_d g clk s vdd b vdd}
        precharge_db      {type sg13_lv_pmos w 0.6 l 0.13 nf 1 d latch_db g clk s vdd b vdd}
        precharge_side_d  {type sg13_lv_pmos w 0.6 l 0.13 nf 1 d side_d g clk s vdd b vdd}
        precharge_side_db {type sg13_lv_pmos w 0.6 l 0.13 nf 1 d side_db g clk s vdd b vdd}
        inverter_d_p      {type sg13_lv_pmos w 1.0 l 0.13 nf 1 d set g latch_d s vdd b vdd}
        inverter_d_n      {type sg13_lv_nmos w 0.3 l 0.13 nf 1 d set g latch_d s vss b vss}
        inverter_db_p     {type sg13_lv_pmos w 1.0 l 0.13 nf 1 d reset g latch_db s vdd b vdd}
        inverter_db_n     {type sg13_lv_nmos w 0.3 l 0.13 nf 1 d reset g latch_db s vss b vss}
        pull_q            {type sg13_lv_nmos w 1.2 l 0.13 nf 1 d q g reset s vss b vss}
        keep_q_n          {type sg13_lv_nmos w 1.2 l 0.13 nf 1 d q g qb s vss b vss}
        pull_qb           {type sg13_lv_nmos w 1.2 l 0.13 nf 1 d qb g set s vss b vss}
        keep_qb_n         {type sg13_lv_nmos w 1.2 l 0.13 nf 1 d qb g q s vss b vss}
        push_q            {type sg13_lv_pmos w 1.0 l 0.13 nf 1 d q g latch_d s vdd b vdd}
        push_qb           {type sg13_lv_pmos w 1.0 l 0.13 nf 1 d qb g latch_db s vdd b vdd}
        keep_q_p          {type sg13_lv_pmos w 0.3 l 0.13 nf 1 d q g qb s vdd b vdd}
        keep_qb_p         {type sg13_lv_pmos w 0.3 l 0.13 nf 1 d qb g q s vdd b vdd}
    }
}

# Tap decoder and line input gate
dict set primitives tap_mux {
    ports {tap0 tap1 tap2 en0 en1 en2 en3 en4 en5 en6 sut loop run cal line_in vdd vss}
    devices {
        tap0_n        {type sg13_lv_nmos w 3.0 l 0.13 nf 1 d tap0_b g tap0 s vss b vss}
        tap0_p        {type sg13_lv_pmos w 6.0 l 0.13 nf 1 d tap0_b g tap0 s vdd b vdd}
        tap1_n        {type sg13_lv_nmos w 3.0 l 0.13 nf 1 d tap1_b g tap1 s vss b vss}
        tap1_p        {type sg13_lv_pmos w 6.0 l 0.13 nf 1 d tap1_b g tap1 s vdd b vdd}
        tap2_n        {type sg13_lv_nmos w 3.0 l 0.13 nf 1 d tap2_b g tap2 s vss b vss}
        tap2_p        {type sg13_lv_pmos w 6.0 l 0.13 nf 1 d tap2_b g tap2 s vdd b vdd}
        en0_n2        {type sg13_lv_nmos w 3.0 l 0.13 nf 1 d en0 g tap2_b s en0_x b vss}
        en0_n1        {type sg13_lv_nmos w 3.0 l 0.13 nf 1 d en0_x g tap1_b s en0_y b vss}
        en0_n0        {type sg13_lv_nmos w 3.0 l 0.13 nf 1 d en0_y g tap0_b s vss b vss}
        en0_p2        {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d en0 g tap2_b s vdd b vdd}
        en0_p1        {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d en0 g tap1_b s vdd b vdd}
        en0_p0        {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d en0 g tap0_b s vdd b vdd}
        en1_n2        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en1 g tap2_b s en1_x b vss}
        en1_n1        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en1_x g tap1_b s vss b vss}
        en1_p2        {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d en1 g tap2_b s vdd b vdd}
        en1_p1        {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d en1 g tap1_b s vdd b vdd}
        en2_n2        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en2 g tap2_b s en2_x b vss}
        en2_n1        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en2_x g tap1_b s vss b vss}
        en2_n0        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en2_x g tap0_b s vss b vss}
        en2_p2        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en2 g tap2_b s vdd b vdd}
        en2_p1        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en2 g tap1_b s en2_y b vdd}
        en2_p0        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en2_y g tap0_b s vdd b vdd}
        en3_n         {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d en3 g tap2_b s vss b vss}
        en3_p         {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d en3 g tap2_b s vdd b vdd}
        en4_n2        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en4 g tap2_b s vss b vss}
        en4_n1        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en4 g tap1_b s en4_x b vss}
        en4_n0        {type sg13_lv_nmos w 2.0 l 0.13 nf 1 d en4_x g tap0_b s vss b vss}
        en4_p1        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en4 g tap1_b s en4_y b vdd}
        en4_p0        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en4 g tap0_b s en4_y b vdd}
        en4_p2        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en4_y g tap2_b s vdd b vdd}
        en5_n2        {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d en5 g tap2_b s vss b vss}
        en5_n1        {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d en5 g tap1_b s vss b vss}
        en5_p2        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en5 g tap2_b s en5_y b vdd}
        en5_p1        {type sg13_lv_pmos w 4.0 l 0.13 nf 1 d en5_y g tap1_b s vdd b vdd}
        en6_n2        {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d en6 g tap2_b s vss b vss}
        en6_n1        {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d en6 g tap1_b s vss b vss}
        en6_n0        {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d en6 g tap0_b s vss b vss}
        en6_p2        {type sg13_lv_pmos w 6.0 l 0.13 nf 1 d en6 g tap2_b s en6_y b vdd}
        en6_p1        {type sg13_lv_pmos w 6.0 l 0.13 nf 1 d en6_y g tap1_b s en6_z b vdd}
        en6_p0        {type sg13_lv_pmos w 6.0 l 0.13 nf 1 d en6_z g tap0_b s vdd b vdd}
        run_n         {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d run_b g run s vss b vss}
        run_p         {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d run_b g run s vdd b vdd}
        pick_sut_n1   {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d pick_sut g run_b s vss b vss}
        pick_sut_n2   {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d pick_sut g cal s vss b vss}
        pick_sut_p1   {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d pick_sut g run_b s pick_sut_y b vdd}
        pick_sut_p2   {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d pick_sut_y g cal s vdd b vdd}
        pick_loop_n1  {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d pick_loop g run_b s vss b vss}
        pick_loop_n2  {type sg13_lv_nmos w 1.0 l 0.13 nf 1 d pick_loop g pick_sut s vss b vss}
        pick_loop_p1  {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d pick_loop g run_b s pick_loop_y b vdd}
        pick_loop_p2  {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d pick_loop_y g pick_sut s vdd b vdd}
        sut_n         {type sg13_lv_nmos w 6.0 l 0.13 nf 1 d select_b g sut s sut_x b vss}
        sut_pass_n    {type sg13_lv_nmos w 6.0 l 0.13 nf 1 d sut_x g pick_sut s vss b vss}
        loop_n        {type sg13_lv_nmos w 6.0 l 0.13 nf 1 d select_b g loop s loop_x b vss}
        loop_pass_n   {type sg13_lv_nmos w 6.0 l 0.13 nf 1 d loop_x g pick_loop s vss b vss}
        sut_p         {type sg13_lv_pmos w 12.0 l 0.13 nf 1 d select_b g sut s sut_y b vdd}
        sut_pass_p    {type sg13_lv_pmos w 12.0 l 0.13 nf 1 d sut_y g pick_loop s vdd b vdd}
        loop_p        {type sg13_lv_pmos w 12.0 l 0.13 nf 1 d select_b g loop s loop_y b vdd}
        loop_pass_p   {type sg13_lv_pmos w 12.0 l 0.13 nf 1 d loop_y g pick_sut s vdd b vdd}
        hold_p        {type sg13_lv_pmos w 2.0 l 0.13 nf 1 d select_b g run s vdd b vdd}
        drive_n       {type sg13_lv_nmos w 8.0 l 0.13 nf 1 d line_in g select_b s vss b vss}
        drive_p       {type sg13_lv_pmos w 14.0 l 0.13 nf 1 d line_in g select_b s vdd b vdd}
    }
}
