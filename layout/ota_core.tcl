# ota_core: bias mirrors and the two-stage Ahuja OTA, drawn from the kit's generators.
# Run from the project root by `make layout`, which writes build/layout/ota_core.gds.

# devices, sizes as in spice/bias.spice and spice/ota.spice
#   name    kind drain gate   source body  W      L
set devices {
    XMb1    nfet ibias ibias  vss    vss   10     1
    XMb2    nfet vbp   ibias  vss    vss   10     1
    XMb3    pfet vbp   vbp    vdd    vdd   10     1
    XMb4    pfet vbn   vbp    vdd    vdd   40     1
    XMb5    pfet vbc   vbp    vdd    vdd   10     1
    XMb6    nfet vbn   vbn    vss    vss   10.8   2
    XMb7    nfet vbc   vbc    vss    vss   1.3    4
    XM5     pfet tail  vbp    vdd    vdd   30     1
    XM1     pfet d1    inn    tail   tail  100    0.25
    XM2     pfet n1    inp    tail   tail  100    0.25
    XM3     nfet d1    d1     vss    vss   6      2
    XM4     nfet n1    d1     vss    vss   6      2
    XMret   pfet n1    vbp    vdd    vdd   38.5   1
    XMc     nfet n1    vbc    xc     vss   20     0.5
    XMsink  nfet xc    vbn    vss    vss   10.8   2
    XM6     nfet out   n1     vss    vss   100    1
    XM7     pfet out   vbp    vdd    vdd   200    1
    dummy   pfet tail  tail   tail   tail  -      0.25
}

# MIM capacitors, top plate first as in the schematic
#   name    W   L   top  bottom
set capacitors {
    XCc     18  18  xc   out
    XCvbc   22  22  vbc  vss
}

# Strips, bottom to top. Each is one generator call with fingers of width w, one
# letter a finger. Neighbouring fingers share a stripe of diffusion and every even
# stripe is a source, so devices that share a strip take their fingers in pairs.
#   strip   kind w      l     fingers                  letters
set strips {
    output  nfet 10     1     NNNNNNNNNN               {N XM6}
    source  pfet 10     1     PPPPPPPPPPPPPPPPPPPP     {P XM7}
    cascode nfet 5      0.5   CCCC                     {C XMc}
    sink    nfet 2.7    2     66SSSS66                 {6 XMb6 S XMsink}
    load    nfet 1.5    2     33444433                 {3 XM3 4 XM4}
    pair_a  pfet 6.25   0.25  ddAAAABBBBBBBBAAAAdd     {d dummy A XM1 B XM2}
    pair_b  pfet 6.25   0.25  ddBBBBAAAAAAAABBBBdd     {d dummy A XM1 B XM2}
    return  pfet 5.5    1     RRRRRRR                  {R XMret}
    mirror  pfet 5      1     44TT4433TT5544TT44       {4 XMb4 T XM5 3 XMb3 5 XMb5}
    ibias   nfet 2.5    1     11222211                 {1 XMb1 2 XMb2}
    cascbias nfet 1.3   4     7                        {7 XMb7}
}

set ports {vdd vss ibias inp inn out}

# wiring pitch, um
set track_pitch 0.5
set track_width 0.26
set spine_pitch 1.0
set spine_width 0.5
set strip_gap 1.5
set cap_gap 3.0

# helpers, all in um on the 5 nm grid

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# a via with its two metals grown 0.05 um all round, for the directional surrounds
proc via {kind x y} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $kind]
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $kind]
    set half [expr {$size / 2.0}]
    foreach metal $metals {
        paint_box $metal [expr {$x - $half - 0.05}] [expr {$y - $half - 0.05}] \
            [expr {$x + $half + 0.05}] [expr {$y + $half + 0.05}]
    }
    paint_box $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc fail {message} {
    puts stderr "ota_core.tcl: $message"
    exit 1
}

# device table
foreach {name kind drain gate source body width length} $devices {
    dict set device $name [dict create kind $kind drain $drain gate $gate source $source \
        body $body w $width l $length fingers 0]
}

# Stripe j of a strip lies between fingers j-1 and j. An even finger has its source
# on the left, an odd one on the right, as the generator alternates them.
proc stripe_nets {fingers letters} {
    global device
    set nets {}
    set count [string length $fingers]
    for {set j 0} {$j <= $count} {incr j} {
        set net ""
        foreach finger [list [expr {$j - 1}] $j] {
            if {$finger < 0 || $finger >= $count} continue
            set name [dict get $letters [string index $fingers $finger]]
            set role [expr {($finger % 2 == 0) == ($finger == $j) ? "source" : "drain"}]
            set here [dict get $device $name $role]
            if {$net ne "" && $net ne $here} {
                fail "stripe $j of $fingers joins $net and $here"
            }
            set net $here
        }
        lappend nets $net
    }
    return $nets
}

# each device's fingers must add up to its W
foreach {strip kind width length fingers letters} $strips {
    # the generator centres each finger, so an odd number of 5 nm steps would be rounded
    if {abs($width * 100.0 - round($width * 100.0)) > 1e-6} {
        fail "strip $strip has fingers of $width um, which is not a multiple of 0.01 um"
    }
    foreach letter [split $fingers ""] {
        set name [dict get $letters $letter]
        if {[dict get $device $name kind] ne $kind || [dict get $device $name l] != $length} {
            fail "$name does not fit strip $strip"
        }
        dict set device $name fingers [expr {[dict get $device $name fingers] + 1}]
        dict set device $name finger_w $width
    }
}
dict for {name values} $device {
    if {[dict get $values w] eq "-"} continue
    set drawn [expr {[dict get $values fingers] * [dict get $values finger_w]}]
    if {abs($drawn / [dict get $values w] - 1.0) > 0.005} {
        fail "$name is drawn $drawn um wide against [dict get $values w] um"
    }
}

# one cell for each strip and capacitor
proc draw_cell {cell generator parameters} {
    load $cell
    box 0 0 0 0
    set defaults [sky130::${generator}_defaults]
    sky130::${generator}_draw [dict merge $defaults $parameters]
    select top cell
    set bbox {}
    foreach value [select bbox] { lappend bbox [expr {$value * 0.005}] }
    return $bbox
}

foreach {strip kind width length fingers letters} $strips {
    set nf [string length $fingers]
    dict set bounds $strip [draw_cell ota_core_$strip sky130_fd_pr__${kind}_01v8 \
        [list w $width l $length nf $nf guard 1 viagl 100 viagr 100]]
}
foreach {name width length top bottom} $capacitors {
    dict set bounds $name [draw_cell ota_core_$name sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]]
}

# spines: one vertical metal3 line for each net, left of the strips
set nets {}
foreach {name kind drain gate source body width length} $devices {
    lappend nets $drain $gate $source $body
}
foreach {name width length top bottom} $capacitors {
    lappend nets $top $bottom
}
set nets [lsort -unique $nets]
set index 0
foreach net $nets {
    dict set spine $net [expr {$index * $spine_pitch + $spine_width / 2.0}]
    dict set reach $net [list 1e9 -1e9]
    incr index
}
set strip_left [expr {[llength $nets] * $spine_pitch + 1.0}]

load ota_core

# getcell lines up the generator's fixed box, not the drawing, with the box, so
# the drawing is moved to the box's corner afterwards
proc place {cell} {
    set corner [lrange [box values] 0 1]
    getcell $cell
    set drawn [lrange [select bbox] 0 1]
    foreach direction {e n} wanted $corner now $drawn {
        if {$wanted != $now} { move $direction [expr {$wanted - $now}]i }
    }
    set drawn [select bbox]
    return [list [expr {[lindex $drawn 0] * 0.005}] [expr {[lindex $drawn 1] * 0.005}]]
}

# A track is a horizontal metal2 line from its net's spine to x_end, with its via2
# on the spine.
proc track {net y x_end} {
    global spine reach track_width
    set x [dict get $spine $net]
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - $track_width / 2.0}] $x_end [expr {$y + $track_width / 2.0}]
    via via2 $x $y
    lassign [dict get $reach $net] low high
    dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# strips
set y_next 0.0
set right_edge 0.0
set gate_below_previous 0
foreach {strip kind width length fingers letters} $strips {
    lassign [dict get $bounds $strip] bx1 by1 bx2 by2
    set nf [string length $fingers]
    set pitch [expr {$length + 0.29}]
    set interleaved [expr {$length < 0.26}]

    set gates_top {}
    set gates_bottom {}
    for {set i 0} {$i < $nf} {incr i} {
        set gate [dict get $device [dict get $letters [string index $fingers $i]] gate]
        if {$interleaved && $i % 2 == 0} {
            lappend gates_bottom $gate
        } else {
            lappend gates_top $gate
        }
    }
    set gates_top [lsort -unique $gates_top]
    set gates_bottom [lsort -unique $gates_bottom]

    # place the strip
    set y0 [expr {$y_next + [llength $gates_bottom] * $track_pitch + $strip_gap}]
    box [grid $strip_left]um [grid $y0]um [grid $strip_left]um [grid $y0]um
    lassign [place ota_core_$strip] x y
    set cx [expr {$x - $bx1}]
    set cy [expr {$y - $by1}]
    set top [expr {$cy + $by2}]
    set bottom [expr {$cy + $by1}]
    set right_edge [expr {max($right_edge, $cx + $bx2)}]
    set y_next [expr {$top + [llength $gates_top] * $track_pitch}]
    dict set placed $strip [list [expr {$cx + $bx1}] $bottom [expr {$cx + $bx2}] $top]

    # source and drain tracks across the diffusion, the body's among them
    set stripes [stripe_nets $fingers $letters]
    set body [dict get $device [dict get $letters [string index $fingers 0]] body]
    set sd_nets [lsort -unique [concat $stripes [list $body]]]
    set count [llength $sd_nets]
    if {($count - 1) * $track_pitch + 0.36 > $width} {
        fail "strip $strip has no room for $count tracks"
    }
    set x_last [expr {$cx + ($nf / 2.0) * $pitch + 0.2}]
    foreach net $sd_nets {
        set k [lsearch $sd_nets $net]
        set y [expr {$cy + ($k - ($count - 1) / 2.0) * $track_pitch}]
        track $net $y $x_last
        set j 0
        foreach stripe $stripes {
            if {$stripe eq $net} {
                via via1 [expr {$cx + ($j - $nf / 2.0) * $pitch}] $y
            }
            incr j
        }
        if {$net eq $body} {
            via via1 [expr {$cx + $bx1 + 0.265}] $y
        }
    }

    # gate tracks outside the guard ring, reached by a metal1 stub from each pad
    set pad [expr {$kind eq "nfet" ? 0.16 : 0.205}]
    for {set i 0} {$i < $nf} {incr i} {
        set gate [dict get $device [dict get $letters [string index $fingers $i]] gate]
        set x [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
        if {$interleaved && $i % 2 == 0} {
            set k [lsearch $gates_bottom $gate]
            set y [expr {$bottom - ($k + 0.5) * $track_pitch}]
            paint_box metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$cy - $width / 2.0 - $pad - 0.06}]
        } else {
            set k [lsearch $gates_top $gate]
            set y [expr {$top + ($k + 0.5) * $track_pitch}]
            paint_box metal1 [expr {$x - 0.115}] [expr {$cy + $width / 2.0 + $pad + 0.06}] [expr {$x + 0.115}] $y
        }
        via via1 $x $y
    }
    set x_last [expr {$cx + (($nf - 1) / 2.0) * $pitch + 0.2}]
    foreach gate $gates_top {
        track $gate [expr {$top + ([lsearch $gates_top $gate] + 0.5) * $track_pitch}] $x_last
    }
    foreach gate $gates_bottom {
        track $gate [expr {$bottom - ([lsearch $gates_bottom $gate] + 0.5) * $track_pitch}] $x_last
    }
}

# Capacitors right of the strips, bottom up. The top plate is reached from the
# left on metal4, the bottom plate from its contact strip on the right and below.
set x_cap [expr {$right_edge + $cap_gap}]
set y_cap 1.5
foreach {name width length top_net bottom_net} $capacitors {
    lassign [dict get $bounds $name] bx1 by1 bx2 by2
    box [grid $x_cap]um [grid $y_cap]um [grid $x_cap]um [grid $y_cap]um
    lassign [place ota_core_$name] x y
    set cx [expr {$x - $bx1}]
    set cy [expr {$y - $by1}]

    set x [dict get $spine $top_net]
    paint_box metal4 [expr {$x - 0.3}] [expr {$cy - 0.5}] $cx [expr {$cy + 0.5}]
    via via3 $x $cy
    lassign [dict get $reach $top_net] low high
    dict set reach $top_net [list [expr {min($low, $cy)}] [expr {max($high, $cy)}]]

    set x [dict get $spine $bottom_net]
    set y [expr {$cy + $by1 - 1.2}]
    paint_box metal4 [expr {$cx + $bx2 - 0.5}] [expr {$y - 0.5}] [expr {$cx + $bx2 - 0.02}] [expr {$cy + $by2 - 0.1}]
    paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$cx + $bx2 - 0.02}] [expr {$y + 0.5}]
    via via3 $x $y
    lassign [dict get $reach $bottom_net] low high
    dict set reach $bottom_net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]

    set y_cap [expr {$cy + $by2 + $cap_gap}]
}

# spines and port labels
dict for {net span} $reach {
    lassign $span low high
    set x [dict get $spine $net]
    paint_box metal3 [expr {$x - $spine_width / 2.0}] [expr {$low - 0.3}] [expr {$x + $spine_width / 2.0}] [expr {$high + 0.3}]
}
set number 1
foreach port $ports {
    set x [dict get $spine $port]
    set high [lindex [dict get $reach $port] 1]
    box [grid [expr {$x - $spine_width / 2.0}]]um [grid [expr {$high - 0.2}]]um \
        [grid [expr {$x + $spine_width / 2.0}]]um [grid [expr {$high + 0.3}]]um
    label $port c metal3
    port make $number
    incr number
}

# write
select top cell
set size [select bbox]
puts [format "ota_core: %.2f x %.2f um" [expr {([lindex $size 2] - [lindex $size 0]) * 0.005}] \
    [expr {([lindex $size 3] - [lindex $size 1]) * 0.005}]]
file mkdir build/layout
cd build/layout
writeall force
gds write ota_core
quit -noprompt
