# ota_core: bias lines and the two-stage Ahuja OTA, drawn from the kit's generators.
# Run from the project root by `make layout`, which writes build/layout/ota_core.gds.

# transistors, sizes as in spice/bias.spice and spice/ota.spice
#   name    kind drain gate   source body  W      L
set devices {
    XMb1    nfet ibias ibias  vss    vss   10     1
    XMb2    nfet vbp   ibias  vss    vss   10     1
    XMb12   nfet vbod  ibias  vss    vss   20     1
    XMb3    pfet vbp   vbp    vdd    vdd   20     1
    XMb4    pfet vbnd  vbp    vdd    vdd   40     1
    XMb5    pfet vbcd  vbp    vdd    vdd   20     1
    XM5     pfet tail  vbt    vdd    vdd   320    1
    XMb6    nfet vbnd  vbnd   sb6    vss   9.5    2
    XMb9    nfet vbrd  vbnd   sb9    vss   9.5    2
    XMsink  nfet xc    vbn    ss     vss   38     2
    XMb8    pfet vbrd  vbrd   vdd    vdd   16.5   2
    XMret   pfet n1    vbr    vdd    vdd   66     2
    XMb7    nfet vbcd  vbcd   vbcs   vss   9.6    0.25
    XMc     nfet n1    vbc    xc     vss   96     0.25
    XMb11   pfet vbod  vbod   vdd    vdd   40     1
    XM7     pfet out   vbo    vdd    vdd   400    1
    XM1     pfet d1    inn    tail   tail  360    0.25
    XM2     pfet p2    inp    tail   tail  360    0.25
    XMk2    pfet n1    vss    p2     tail  60     0.35
    dummy   pfet tail  tail   tail   tail  -      0.25
    XM3     nfet d1    d1     s3     vss   40     2
    XM4     nfet n1    d1     s4     vss   40     2
    XM6     nfet out   n1     vss    vss   100    1
    XCn     nfet vss   vbn    vss    vss   40     20
    XCc     nfet vss   vbc    vss    vss   20     20
    XCr     pfet vdd   vbr    vdd    vdd   40     20
    XCt     pfet vdd   vbt    vdd    vdd   40     20
}

# high-resistance poly, w = 0.35 um, drawn as units of equal length in series
#   name    L    units  from   to
set resistors {
    XR3     1.5  1      s3     vss
    XR4     1.5  1      s4     vss
    XRsink  1    1      ss     vss
    XRb6a   1    1      sb6    sb6b
    XRb6b   1    1      sb6b   sb6c
    XRb6c   1    1      sb6c   sb6d
    XRb6d   1    1      sb6d   vss
    XRb9a   1    1      sb9    sb9b
    XRb9b   1    1      sb9b   sb9c
    XRb9c   1    1      sb9c   sb9d
    XRb9d   1    1      sb9d   vss
    XRn     30   2      vbnd   vbn
    XRr     30   2      vbrd   vbr
    XRc     30   2      vbcd   vbc
    XRt     30   2      vbp    vbt
    XRb7    45   3      vbcs   vss
    XRo     8    1      vbod   vbo
}

# MIM capacitors, top plate first as in the schematic
#   name    W   L   top  bottom
set capacitors {
    XCca    30  28  xc   out
    XCcb    30  28  xc   out
}

# Strips, bottom to top, one letter a finger or a resistor unit. A bar splits a
# strip into separate generator calls, each with its own guard ring. Within a call
# neighbouring fingers share a stripe of diffusion and every even stripe is a
# source, so devices that share a call take their fingers in pairs.
#   strip    kind w     l     fingers                                          letters
set strips {
    source   pfet 20    1     PPPPPPPPPPbbPPPPPPPPPP                           {P XM7 b XMb11}
    output   nfet 10    1     NNNNNNNNNN                                       {N XM6}
    cascode  nfet 4.8   0.25  CCCCCCCCCC|77|CCCCCCCCCC                         {C XMc 7 XMb7}
    sink     nfet 4.75  2     SSSS|66|99|SSSS                                  {S XMsink 6 XMb6 9 XMb9}
    units    res  0.35  1     6969S9696                                        {S XRsink 6 {XRb6a XRb6b XRb6c XRb6d} 9 {XRb9a XRb9b XRb9c XRb9d}}
    load     nfet 10    2     33|4444|33                                       {3 XM3 4 XM4}
    degen    res  0.35  1.5   34                                               {3 XR3 4 XR4}
    pair_a   pfet 15    0.25  ddAAAAAABBBBBBBBBBBBAAAAAAdd                     {d dummy A XM1 B XM2}
    pair_b   pfet 15    0.25  ddBBBBBBAAAAAAAAAAAABBBBBBdd                     {d dummy A XM1 B XM2}
    pcascode pfet 5     0.35  KKKKKKKKKKKK                                     {K XMk2}
    return   pfet 5.5   2     RRRRRR|888|RRRRRR                                {R XMret 8 XMb8}
    mirror   pfet 10    1     TTTTTTTT44TTTTTTTT3355TTTTTTTT44TTTTTTTT         {T XM5 3 XMb3 4 XMb4 5 XMb5}
    ibias    nfet 5     1     BB1122BB                                         {B XMb12 1 XMb1 2 XMb2}
    filter   res  0.35  15    nnrrcctt777                                      {n XRn r XRr c XRc t XRt 7 XRb7}
    outline  res  0.35  8     o                                                {o XRo}
    ncaps    nfet 20    20    nnc                                              {n XCn c XCc}
    pcaps_a  pfet 20    20    rr                                               {r XCr}
    pcaps_b  pfet 20    20    tt                                               {t XCt}
}

set ports {vdd vss ibias inp inn out}

# wiring pitch, um
set track_pitch 0.5
set track_width 0.26
set spine_pitch 1.0
set spine_width 0.5
set strip_gap 1.5
set cap_gap 3.0

# space between the calls of one strip: nwells abut, other rings keep apart
set call_gap {pfet 0 nfet 0.5 res 0.5}

# The resistor generator places its units 0.83 um apart. Each end's metal1 runs
# from 0.03 to 2.13 um beyond the body, so a stub starts 1.9 um out.
set unit_pitch 0.83
set res_end_offset 1.9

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

# device tables
foreach {name kind drain gate source body width length} $devices {
    dict set device $name [dict create kind $kind drain $drain gate $gate source $source \
        body $body w $width l $length fingers 0]
}

# Unit k of a resistor runs from node k to node k+1, where node 0 and the last
# are its ends. A unit puts its first node on the side where that node already
# is, so units in series meet on one side of their row.
set side_of {}
foreach {name length units from to} $resistors {
    set nodes [list $from]
    for {set k 1} {$k < $units} {incr k} { lappend nodes $name.$k }
    lappend nodes $to
    for {set k 0} {$k < $units} {incr k} {
        set first [lindex $nodes $k]
        set second [lindex $nodes [expr {$k + 1}]]
        if {[dict exists $side_of $first] && [dict get $side_of $first] eq "top"} {
            set ends [list $second $first]
        } else {
            set ends [list $first $second]
        }
        foreach net $ends side {bottom top} {
            if {![dict exists $side_of $net]} { dict set side_of $net $side }
        }
        dict set unit $name.u$k [dict create kind res bottom [lindex $ends 0] top [lindex $ends 1] \
            l [expr {double($length) / $units}] body vss drawn 0]
    }
    dict set resistor $name units $units
}

# letters name a device, or a list of resistors whose units are taken in turn
proc take {letters letter} {
    global unit resistor taken
    set names [dict get $letters $letter]
    foreach name $names {
        if {![dict exists $resistor $name]} { return $names }
        set k [expr {[dict exists $taken $name] ? [dict get $taken $name] : 0}]
        if {$k < [dict get $resistor $name units]} {
            dict set taken $name [expr {$k + 1}]
            return $name.u$k
        }
    }
    fail "letter $letter has no unit left"
}

# Stripe j of a call lies between fingers j-1 and j. An even finger has its source
# on the left, an odd one on the right, as the generator alternates them.
proc stripe_nets {names} {
    global device
    set nets {}
    set count [llength $names]
    for {set j 0} {$j <= $count} {incr j} {
        set net ""
        foreach finger [list [expr {$j - 1}] $j] {
            if {$finger < 0 || $finger >= $count} continue
            set name [lindex $names $finger]
            set role [expr {($finger % 2 == 0) == ($finger == $j) ? "source" : "drain"}]
            set here [dict get $device $name $role]
            if {$net ne "" && $net ne $here} {
                fail "stripe $j of $names joins $net and $here"
            }
            set net $here
        }
        lappend nets $net
    }
    return $nets
}

# each strip's calls, as lists of device or unit names, checked against the tables
set taken {}
foreach {strip kind width length fingers letters} $strips {
    # the generator centres each finger, so an odd number of 5 nm steps would be rounded
    if {abs($width * 100.0 - round($width * 100.0)) > 1e-6} {
        fail "strip $strip has fingers of $width um, which is not a multiple of 0.01 um"
    }
    set calls {}
    foreach group [split $fingers |] {
        set names {}
        foreach letter [split $group ""] {
            set name [take $letters $letter]
            if {$kind eq "res"} {
                if {abs([dict get $unit $name l] - $length) > 1e-6} { fail "$name does not fit strip $strip" }
                dict set unit $name drawn 1
            } else {
                if {[dict get $device $name kind] ne $kind || [dict get $device $name l] != $length} {
                    fail "$name does not fit strip $strip"
                }
                dict set device $name fingers [expr {[dict get $device $name fingers] + 1}]
                dict set device $name finger_w $width
            }
            lappend names $name
        }
        lappend calls $names
    }
    dict set strip_calls $strip $calls
}
dict for {name values} $device {
    if {[dict get $values w] eq "-"} continue
    set drawn [expr {[dict get $values fingers] * [dict get $values finger_w]}]
    if {abs($drawn / [dict get $values w] - 1.0) > 0.005} {
        fail "$name is drawn $drawn um wide against [dict get $values w] um"
    }
}
dict for {name values} $unit {
    if {![dict get $values drawn]} { fail "$name is not drawn" }
}

# the nets that each call of a strip touches
proc call_nets {kind names} {
    global device unit
    if {$kind eq "res"} {
        set nets {}
        foreach name $names { lappend nets [dict get $unit $name top] [dict get $unit $name bottom] }
        return $nets
    }
    set nets [stripe_nets $names]
    foreach name $names { lappend nets [dict get $device $name gate] [dict get $device $name body] }
    return $nets
}

# A net that stays within one strip and is no port needs no spine.
set nets {}
foreach {strip kind width length fingers letters} $strips {
    set here {}
    foreach names [dict get $strip_calls $strip] { lappend here {*}[call_nets $kind $names] }
    if {$kind eq "res"} { lappend here vss }
    foreach net [lsort -unique $here] { dict lappend strips_of $net $strip }
}
foreach {name width length top bottom} $capacitors {
    dict lappend strips_of $top $name
    dict lappend strips_of $bottom $name
}
dict for {net places} $strips_of {
    if {[llength $places] > 1 || $net in $ports} { lappend nets $net }
}

# one cell for each call and capacitor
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
    set index 0
    foreach names [dict get $strip_calls $strip] {
        set count [llength $names]
        if {$kind eq "res"} {
            set generator sky130_fd_pr__res_high_po_0p35
            set parameters [list l $length nx $count guard 1 viagl 100 viagr 100]
        } else {
            set generator sky130_fd_pr__${kind}_01v8
            set parameters [list w $width l $length nf $count guard 1 viagl 100 viagr 100]
        }
        dict set bounds $strip.$index [draw_cell ota_core_${strip}_$index $generator $parameters]
        incr index
    }
}
foreach {name width length top bottom} $capacitors {
    dict set bounds $name [draw_cell ota_core_$name sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]]
}

# spines: one vertical metal3 line for each net that leaves its strip, left of the strips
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
proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set corner [lrange [box values] 0 1]
    getcell $cell
    set drawn [lrange [select bbox] 0 1]
    foreach direction {e n} wanted $corner now $drawn {
        if {$wanted != $now} { move $direction [expr {$wanted - $now}]i }
    }
    set drawn [select bbox]
    return [list [expr {[lindex $drawn 0] * 0.005}] [expr {[lindex $drawn 1] * 0.005}]]
}

# A track is a horizontal metal2 line at y, with a via1 at each x in xs. It starts
# at its net's spine, with a via2 there, or for a net with no spine at its first via.
proc track {net y xs} {
    global spine reach track_width
    set xs [lsort -real $xs]
    set x_end [expr {[lindex $xs end] + 0.2}]
    if {[dict exists $spine $net]} {
        set x [dict get $spine $net]
        paint_box metal2 [expr {$x - 0.2}] [expr {$y - $track_width / 2.0}] $x_end [expr {$y + $track_width / 2.0}]
        via via2 $x $y
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        paint_box metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $track_width / 2.0}] $x_end [expr {$y + $track_width / 2.0}]
    }
    foreach x $xs { via via1 $x $y }
}

# Connections are gathered as {net x} for the tracks across the diffusion and as
# {net x inner_y} for those above and below the guard ring, which are reached by
# a metal1 stub from inner_y.
set y_next 0.0
set right_edge 0.0
foreach {strip kind width length fingers letters} $strips {
    set calls [dict get $strip_calls $strip]

    # calls side by side, connections gathered with the strip's centre line at 0
    set across {}
    set above {}
    set below {}
    set x $strip_left
    set index 0
    set origins {}
    foreach names $calls {
        lassign [dict get $bounds $strip.$index] bx1 by1 bx2 by2
        lappend origins $x
        set cx [expr {$x - $bx1}]
        set count [llength $names]
        set x [expr {$x + $bx2 - $bx1 + [dict get $call_gap $kind]}]

        if {$kind eq "res"} {
            set ends [expr {($length - 0.16) / 2.0 + $res_end_offset}]
            for {set i 0} {$i < $count} {incr i} {
                set name [lindex $names $i]
                set ux [expr {$cx + ($i - ($count - 1) / 2.0) * $unit_pitch}]
                lappend above [list [dict get $unit $name top] $ux $ends]
                lappend below [list [dict get $unit $name bottom] $ux [expr {-$ends}]]
            }
            lappend across [list vss [expr {$cx + $bx1 + 0.265}]]
        } else {
            set pitch [expr {$length + 0.29}]
            set j 0
            foreach net [stripe_nets $names] {
                lappend across [list $net [expr {$cx + ($j - $count / 2.0) * $pitch}]]
                incr j
            }
            lappend across [list [dict get $device [lindex $names 0] body] [expr {$cx + $bx1 + 0.265}]]

            set pad [expr {$width / 2.0 + ($kind eq "nfet" ? 0.16 : 0.205) + 0.06}]
            for {set i 0} {$i < $count} {incr i} {
                set gate [dict get $device [lindex $names $i] gate]
                set gx [expr {$cx + ($i - ($count - 1) / 2.0) * $pitch}]
                if {$length < 0.26 && $i % 2 == 0} {
                    lappend below [list $gate $gx [expr {-$pad}]]
                } else {
                    lappend above [list $gate $gx $pad]
                }
                # From 0.26 um the generator puts a gate pad at each end of a finger, and
                # below 0.5 um neither pad meets metal1's minimum area alone, so both are wired.
                if {$length >= 0.26 && $length < 0.5} {
                    lappend below [list $gate $gx [expr {-$pad}]]
                }
            }
        }
        incr index
    }
    set right_edge [expr {max($right_edge, $x)}]

    # room for the tracks below, then the calls placed
    set below_nets [lsort -unique [lmap item $below { lindex $item 0 }]]
    set above_nets [lsort -unique [lmap item $above { lindex $item 0 }]]
    lassign [dict get $bounds $strip.0] bx1 by1 bx2 by2
    set bottom [expr {$y_next + [llength $below_nets] * $track_pitch + $strip_gap}]
    set index 0
    foreach origin $origins {
        lassign [place ota_core_${strip}_$index $origin $bottom] x0 y0
        if {abs($x0 - $origin) > 0.003 || abs($y0 - $bottom) > 0.003} {
            fail "call $index of strip $strip landed at $x0 $y0"
        }
        incr index
    }
    set cy [expr {$bottom - $by1}]
    set top [expr {$bottom + $by2 - $by1}]
    set y_next [expr {$top + [llength $above_nets] * $track_pitch}]

    # tracks across the diffusion, the body's among them
    set across_nets [lsort -unique [lmap item $across { lindex $item 0 }]]
    set count [llength $across_nets]
    if {$kind ne "res" && ($count - 1) * $track_pitch + 0.36 > $width} {
        fail "strip $strip has no room for $count tracks"
    }
    foreach net $across_nets {
        set y [expr {$cy + ([lsearch $across_nets $net] - ($count - 1) / 2.0) * $track_pitch}]
        track $net $y [lmap item [lsearch -all -inline -index 0 $across $net] { lindex $item 1 }]
    }

    # stubs and tracks outside the guard ring
    foreach side {above below} sign {1 -1} edge [list $top $bottom] {
        set side_nets [set ${side}_nets]
        foreach item [set $side] {
            lassign $item net sx inner
            set y [expr {$edge + $sign * ([lsearch $side_nets $net] + 0.5) * $track_pitch}]
            paint_box metal1 [expr {$sx - 0.115}] [expr {min($y, $cy + $inner)}] \
                [expr {$sx + 0.115}] [expr {max($y, $cy + $inner)}]
        }
        foreach net $side_nets {
            set y [expr {$edge + $sign * ([lsearch $side_nets $net] + 0.5) * $track_pitch}]
            track $net $y [lmap item [lsearch -all -inline -index 0 [set $side] $net] { lindex $item 1 }]
        }
    }
}

# Capacitors in a row right of the strips. Each net gets a metal4 track above the
# row for the top plates it serves and one below for the bottom plates, nearest
# first in table order. A top plate is reached by a drop from its track at its left
# end, a bottom plate by a riser on its contact strip on the right.
set x_cap [expr {$right_edge + $cap_gap}]
set y_cap 1.5
set row_top 0.0
set top_nets {}
set bottom_nets {}
foreach {name width length top_net bottom_net} $capacitors {
    lassign [dict get $bounds $name] bx1 by1 bx2 by2
    lassign [place ota_core_$name $x_cap $y_cap] x y
    dict set plates $name [list [expr {$x - $bx1}] [expr {$y - $by1}]]
    set row_top [expr {max($row_top, $y + $by2 - $by1)}]
    set x_cap [expr {$x + $bx2 - $bx1 + $cap_gap}]
    if {$top_net ni $top_nets} { lappend top_nets $top_net }
    if {$bottom_net ni $bottom_nets} { lappend bottom_nets $bottom_net }
}

# drops and risers, then the tracks out to the last of them
proc cap_track_y {side k} {
    global row_top y_cap
    return [expr {$side eq "top" ? $row_top + 1.2 + $k * 2.0 : $y_cap - 1.2 - $k * 2.0}]
}
set track_end {}
set joins {}
foreach {name width length top_net bottom_net} $capacitors {
    lassign [dict get $bounds $name] bx1 by1 bx2 by2
    lassign [dict get $plates $name] cx cy
    set x [expr {$cx - $width / 2.0 + 1.0}]
    set y [cap_track_y top [lsearch $top_nets $top_net]]
    paint_box metal4 [expr {$x - 0.5}] $cy [expr {$x + 0.5}] [expr {$y + 0.5}]
    lappend joins [list $name top $top_net [expr {$x - 0.5}]]
    dict set track_end top.$top_net [expr {$x + 0.5}]

    set y [cap_track_y bottom [lsearch $bottom_nets $bottom_net]]
    paint_box metal4 [expr {$cx + $bx2 - 0.5}] [expr {$y - 0.5}] [expr {$cx + $bx2 - 0.02}] [expr {$cy + $by2 - 0.1}]
    lappend joins [list $name bottom $bottom_net [expr {$cx + $bx2 - 0.5}]]
    dict set track_end bottom.$bottom_net [expr {$cx + $bx2 - 0.02}]
}

# a drop or riser must pass no nearer track that runs on past it
foreach join $joins {
    lassign $join name side net x
    foreach nearer [lrange [set ${side}_nets] 0 [expr {[lsearch [set ${side}_nets] $net] - 1}]] {
        if {[dict get $track_end $side.$nearer] > $x - 0.3} {
            fail "the $side plate of $name would cross the track of $nearer"
        }
    }
}

foreach side {top bottom} {
    set k 0
    foreach net [set ${side}_nets] {
        set y [cap_track_y $side $k]
        set x [dict get $spine $net]
        paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.5}] [dict get $track_end $side.$net] [expr {$y + 0.5}]
        via via3 $x $y
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        incr k
    }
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
