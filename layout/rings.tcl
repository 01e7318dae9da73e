# Guard rings and ports

namespace eval rings {
    variable width [dict get $::primitives guard_ring ring_width]
    variable spacing [dict get $::primitives guard_ring spacing]
    variable well_overlap [dict get $::primitives guard_ring well_overlap]

    # Contact strip inset from the ring edge (Cnt.c is 0.07 um)
    variable contact_inset 0.07
}

# Round to the 5 nm grid
proc rings::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Set the cursor box in um
proc rings::area {llx lly urx ury} {
    box values [snap $llx]um [snap $lly]um [snap $urx]um [snap $ury]um
}

# Paint a rectangle in um
proc rings::fill {layer llx lly urx ury} {
    area $llx $lly $urx $ury
    paint $layer
}

# Paint a closed frame between two boxes
proc rings::frame {layer inner outer} {
    lassign $inner ilx ily iux iuy
    lassign $outer olx oly oux ouy
    fill $layer $olx $oly $oux $ily
    fill $layer $olx $iuy $oux $ouy
    fill $layer $olx $ily $ilx $iuy
    fill $layer $iux $ily $oux $iuy
}

# Grow a box on every side
proc rings::grow {box amount} {
    lassign $box llx lly urx ury
    return [list [snap [expr {$llx - $amount}]] [snap [expr {$lly - $amount}]] \
        [snap [expr {$urx + $amount}]] [snap [expr {$ury + $amount}]]]
}

# Draw one contacted diffusion ring and return its outer box
proc rings::ring {diffusion contact box net} {
    variable width
    variable spacing
    variable contact_inset

    set inner [grow $box $spacing]
    set outer [grow $inner $width]

    # Paint diffusion and Metal1
    frame $diffusion $inner $outer
    frame metal1 $inner $outer

    # Paint the contact strip, cut by Magic on its contact grid
    frame $contact [grow $inner $contact_inset] [grow $outer -$contact_inset]

    # Name the ring net in the lower left corner, outside the contacts
    lassign $outer olx oly
    set corner_x [expr {$olx + $contact_inset / 2.0}]
    set corner_y [expr {$oly + $contact_inset / 2.0}]
    area $corner_x $corner_y $corner_x $corner_y
    label $net c metal1
    return $outer
}

# Substrate ring
proc rings::psub {llx lly urx ury net} {
    return [ring psd psc [list $llx $lly $urx $ury] $net]
}

# N-well ring
proc rings::nwell {llx lly urx ury net} {
    variable width
    variable spacing
    variable well_overlap

    # Paint the well first, the tap diffusion goes on top of it
    set well [grow [list $llx $lly $urx $ury] [expr {$spacing + $width + $well_overlap}]]
    fill nwell {*}$well
    ring nsd nsc [list $llx $lly $urx $ury] $net

    # Return the well edge, since the next ring must clear the well
    return $well
}

# Label a port on metal
proc rings::port {name layer llx lly urx ury} {
    area $llx $lly $urx $ury
    label $name c $layer

    # Call Magic's own port command, which this proc hides by name
    set last [uplevel #0 {port last}]
    uplevel #0 {port make}

    # Fail loudly, since Magic makes no port where two labels share the box
    if {[uplevel #0 {port last}] <= $last} {
        error "port $name: another label lies under its box"
    }
}
