# One MIM unit as the charge core's arrays draw it, shared with the parasitics bench

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Metal3 bottom plate past the MIM on top, where the plate's via2 lands. At 0.65 um it
# covers the metal2 below it up to 0.22 um past the via, and it stays the 1.34 um
# that capm.11 asks from the next unit's MIM at a 4 um pitch.
set mim_tab 0.65

# MIM square with its lower left corner at ux uy and its metal3 bottom plate, which
# reaches 0.14 um past the MIM on three sides and mim_tab on top
proc mim_plate {ux uy size} {
    global mim_tab
    paint_box mimcap $ux $uy [expr {$ux + $size}] [expr {$uy + $size}]
    paint_box metal3 [expr {$ux - 0.14}] [expr {$uy - 0.14}] [expr {$ux + $size + 0.14}] [expr {$uy + $size + $mim_tab}]
}

# the plate with mimcc inset 0.2 um and metal4 over that
proc mim_unit {ux uy size} {
    mim_plate $ux $uy $size
    paint_box mimcapcontact [expr {$ux + 0.2}] [expr {$uy + 0.2}] [expr {$ux + $size - 0.2}] [expr {$uy + $size - 0.2}]
    paint_box metal4 [expr {$ux + 0.195}] [expr {$uy + 0.195}] [expr {$ux + $size - 0.195}] [expr {$uy + $size - 0.195}]
}
