# charge_core: eight synapses, the integrator network and the trim DAC, drawn from the kit's generators.
# Run from the project root by `make layout`, which writes build/layout/charge_core.gds.

# Rows of a synapse column, bottom up, by weight bit. Every bit is centred on row 7,
# so a linear gradient across the array cancels. A dash leaves that unit unconnected
# (its bottom plate is tied to its top plate, a shorted dummy).
set synapse_rows {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

# Columns of the unit array, left to right: S for a synapse column (in order 0 to 7),
# C for fifteen units of Cf. The synapses sit together in the middle, so X meets S
# on two sides of its block only and its strap stays short. Cf's centroid is the
# synapses', and each synapse lies within four columns of it.
set unit_columns {C C C C C S S S S S S S S C C C C C}

# Trim DAC half units, one string a column, bottom up: O opposing array, 0 to 5 the
# code bits, D and U the half-step squares, a dash a shorted dummy
set trim_columns {
    O5O5O5O5O5
    5O5O5O5O5O
    O5O5O5O5O5
    44O4454444
    3213D-3213
    3-23U023-3
    4444544O44
    O5O5O5O5O5
    5O5O5O5O5O
    O5O5O5O5O5
}
set trim_nets {O oppose 5 plate5 4 plate4 3 plate3 2 plate2 1 plate1 0 plate0 D half_down U half_up}
set trim_sizes {D 1.425 U 1.0}

# Caz: columns by rows, all alike
set caz_columns 20
set caz_rows 16

# unit pitch and plate sizes, um
set unit_pitch 4.0
set synapse_unit 2.0
set trim_unit 1.37

# switch cells: strips bottom up, device names as in the schematics, ~ exchanges drain and source
set synapse_strips {
    nfet {XMlevel1up XMlevel1down XMphase1 XMphase2 XMlevel2down XMlevel2up XMactive XMidle
          XMsel3 XMgnd3 XMsel2 XMgnd2 XMsel1 XMgnd1 XMsel0 XMgnd0}
    nfet {XMphi1n XMmaskn XMloadclkn XMloadspiken XMloadmaskn XMactiven XMkeepclkn XMkeepn
          XMkeepmaskn XMsignn XMw3n XMw2n XMw1n XMw0n}
    pfet {XMphi1p XMmaskp XMloadclkp XMloadspikep XMloadmaskp XMactivep XMkeepclkp XMkeepp
          XMsignp XMw3p XMw2p XMw1p XMw0p}
}
set network_strips {
    nfet {~XMsn XMdummy XMx1 ~XMx2 XMss}
    nfet {XMi1n XMi2n XMi3n XMi4n XMr1n XMr2n XMr3n XMr4n}
    pfet {XMi1p XMi2p XMi3p XMi4p XMr1p XMr2p XMr3p XMr4p}
}
set trim_strips {
    nfet {XMdriveup XMdrivedown XMopposedown XMopposeup XMsel5 XMgnd5 XMsel4 XMgnd4 XMsel3 XMgnd3
          XMsel2 XMgnd2 XMsel1 XMgnd1 XMsel0 XMgnd0 XMhalfdownsel XMhalfdownrest XMhalfupsel XMhalfuprest}
    nfet {XMlatenn XMlaten XMreleasen1 XMreleasen2 XMcode5n XMcode4n XMcode3n XMcode2n XMcode1n
          XMcode0n XMcaln}
    pfet {XMlatenp XMlatep XMreleasep1 XMreleasep2 XMcode5p XMcode4p XMcode3p XMcode2p XMcode1p
          XMcode0p XMcalp}
}

# Spines of each switch cell, left to right. Nets not named here follow in order of
# first use. A repeated vss is a grounded shield line, a dash an empty place.
set synapse_spines {plate3 plate2 plate1 plate0 vss vdd vreset phi1 phi2 mask spike sign w3 w2 w1 w0}
set network_spines {vss - n - vss - s - vss - x - vss vmem vdd vreset phi1e phi2e reset}

# Tracks on each side of a strip come in name order, except those listed, which come
# first in the order given, bottom up. The network keeps a quiet track next to x.
set network_tracks {n s vreset vmem vss x}

# Any capacitance between N and vmem leaks the membrane onto S through Caz in every
# cycle. XMsn is drawn shielded with vmem on its left, and vmem leaves it upwards to
# the first track above the strip, so no vmem wire comes near n's stubs, tracks or
# spine. The shield also takes most of gn's coupling off N. XMdummy is drawn the same
# way, so that gd still takes back what gn leaves there, because the charge the reset
# leaves on N sets the idle drift.
set network_shielded {XMsn XMdummy}
set network_raised {vmem}
set trim_spines {oppose plate5 plate4 plate3 plate2 plate1 plate0 half_down half_up vss vdd vreset rst cal
                 code5 code4 code3 code2 code1 code0}

# wiring, um
set track_pitch 0.48
set track_width 0.26
set spine_pitch 0.7
set spine_width 0.3
set bus_pitch 1.0
set bus_width 0.5
set line_pitch 0.42
set strip_width 0.6
set unit_strip 0.3
set line_width 0.26

# buses below the cell row, top down
set buses {vss vdd vreset mask phi1 phi2 reset}

# helpers, all in um on the 5 nm grid

source layout/mim_unit.tcl

proc fail {message} {
    puts stderr "charge_core.tcl: $message"
    exit 1
}

# a via with both metals grown 0.05 um all round
proc via {kind x y} {
    set x [grid $x]
    set y [grid $y]
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $kind]
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $kind]
    set half [expr {$size / 2.0}]
    foreach metal $metals {
        paint_box $metal [expr {$x - $half - 0.05}] [expr {$y - $half - 0.05}] \
            [expr {$x + $half + 0.05}] [expr {$y + $half + 0.05}]
    }
    paint_box $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 from a vertical metal1 line to a horizontal metal2 one. Each metal grows only
# along its own line, so neighbouring stubs 0.44 um apart keep their spacing.
proc via1_cross {x y} {
    set x [grid $x]
    set y [grid $y]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vline {layer x y1 y2 width} {
    set x [grid $x]
    paint_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hline {layer y x1 x2 width} {
    set y [grid $y]
    paint_box $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# the current cell's bounding box in um
proc cell_bbox {} {
    select top cell
    set bbox {}
    foreach value [select bbox] { lappend bbox [expr {$value * 0.005}] }
    return $bbox
}

# Places a cell with its own origin at x y. getcell lines up the cell's box, not its
# origin, so the instance is moved by what is left over.
proc place {cell x y} {
    global origin_offset
    lassign [dict get $origin_offset $cell] dx dy
    box [grid [expr {$x + $dx}]]um [grid [expr {$y + $dy}]]um [grid [expr {$x + $dx}]]um [grid [expr {$y + $dy}]]um
    set corner [lrange [box values] 0 1]
    getcell $cell
    set drawn [lrange [select bbox] 0 1]
    foreach direction {e n} wanted $corner now $drawn {
        if {$wanted != $now} { move $direction [expr {$wanted - $now}]i }
    }
    select clear
}

proc remember_origin {cell} {
    global origin_offset
    lassign [cell_bbox] x1 y1
    dict set origin_offset $cell [list $x1 $y1]
}

# schematic transistors
proc read_devices {file} {
    set devices {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {![regexp {^(XM\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(n|p)fet_01v8\s+w=(\S+)\s+l=(\S+)} \
                $line -> name drain gate source body kind width length]} continue
        dict set devices $name [dict create kind ${kind}fet drain $drain gate $gate source $source \
            body $body w $width l $length]
    }
    close $handle
    return $devices
}

# One generator cell for each transistor size, with its gate contact on top only, so
# drain and source leave downwards in metal1 and the gate upwards.
#
# A shielded device has its diffusion contacts 0.35 um from the gate instead of 0.145,
# and a grounded li1 line with metal1 over it runs over the gate between them, tied to
# the ring's bottom side. Magic's sidewall capacitance couples an edge to the nearest
# facing edge only, so drain and source no longer see each other (0.83 fF at w=5).
proc device_cell {kind width length {shielded 0}} {
    global device_shape origin_offset
    set cell dev_${kind}_[string map {. p} $width]_[string map {. p} $length]
    if {$shielded} { append cell _shielded }
    if {[dict exists $device_shape $cell]} { return $cell }
    load $cell
    box 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    set options [list w $width l $length nf 1 guard 1 botc 0 viagl 100 viagr 100]
    if {$shielded} { lappend options gate_to_diffcont 0.35 }
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge $defaults $options]
    lassign [cell_bbox] x1 y1 x2 y2
    set contact [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
    box [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    select area $contact
    lassign [lmap value [select bbox] { expr {$value * 0.005} }] cx1 cy1 cx2 cy2
    select clear
    select area polycont
    lassign [lmap value [select bbox] { expr {$value * 0.005} }] px1 py1 px2 py2
    select clear
    if {$shielded} {
        select area [expr {$kind eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
        set ring [expr {[lindex [select bbox] 1] * 0.005 + 0.085}]
        select clear
        set gx [expr {($px1 + $px2) / 2.0}]
        set top [expr {$py1 - 0.2}]
        paint_box locali [expr {$gx - 0.085}] [expr {$ring - 0.085}] [expr {$gx + 0.085}] $top
        paint_box metal1 [expr {$gx - 0.07}] $ring [expr {$gx + 0.07}] $top
        paint_box viali [expr {$gx - 0.085}] [expr {$ring - 0.085}] [expr {$gx + 0.085}] [expr {$ring + 0.085}]
        paint_box metal1 [expr {$gx - 0.115}] [expr {$ring - 0.145}] [expr {$gx + 0.115}] [expr {$ring + 0.145}]
    }
    dict set device_shape $cell [dict create bbox [list $x1 $y1 $x2 $y2] \
        source [expr {$cx1 + 0.085}] drain [expr {$cx2 - 0.085}] diffusion [expr {($cy1 + $cy2) / 2.0}] \
        gate [expr {($px1 + $px2) / 2.0}] gate_y [expr {($py1 + $py2) / 2.0}] \
        bar [expr {$x1 + 0.265}] bar_bottom [expr {$y1 + 0.29}]]
    remember_origin $cell
    return $cell
}

# A switch cell: strips of single-finger transistors, each with its own guard ring,
# with horizontal metal2 tracks below for drain, source and body and above for the
# gates. The listed nets, and any net used on more than one side of a strip, get a
# vertical metal3 spine left of the strips. A raised net leaves its devices upwards
# to a track among the gates, and its spine starts at that track. Returns the spines
# as {net x foot}, the cell's height and its width.
proc draw_switch_cell {cell devices strips spine_order track_order {shielded {}} {raised {}}} {
    global device_shape track_pitch track_width spine_pitch spine_width

    # strips: the devices in each and the nets on each side
    set rows {}
    foreach {kind names} $strips {
        set row {}
        foreach entry $names {
            set name [string trimleft $entry ~]
            set values [dict get $devices $name]
            if {[dict get $values kind] ne $kind} { fail "$name is not a $kind" }
            if {[string index $entry 0] eq "~"} {
                set drain [dict get $values source]
                dict set values source [dict get $values drain]
                dict set values drain $drain
            }
            dict set values cell [device_cell $kind [dict get $values w] [dict get $values l] [expr {$name in $shielded}]]
            lappend row $values
        }
        lappend rows $row
    }
    set sides {}
    set index 0
    foreach row $rows {
        foreach values $row {
            foreach role {source drain body} {
                set net [dict get $values $role]
                dict set sides $net [expr {$net in $raised ? "above" : "below"}].$index 1
            }
            dict set sides [dict get $values gate] above.$index 1
        }
        incr index
    }

    # spines: the listed order first, then the others in order of use
    set spine_nets {}
    foreach net $spine_order {
        if {$net eq "vss" && "vss" in $spine_nets} { lappend spine_nets shield; continue }
        if {$net eq "-"} { lappend spine_nets gap; continue }
        lappend spine_nets $net
    }
    dict for {net places} $sides {
        if {$net in $spine_nets} continue
        if {[dict size $places] > 1} { lappend spine_nets $net }
    }
    set spines {}
    set index 0
    foreach net $spine_nets {
        lappend spines [list $net [expr {$index * $spine_pitch + $spine_width / 2.0}]]
        if {$net ne "shield"} { dict set spine_x $net [expr {$index * $spine_pitch + $spine_width / 2.0}] }
        incr index
    }
    set left [expr {[llength $spine_nets] * $spine_pitch + 1.0}]

    load $cell
    set y 0.5
    set index 0
    set foot {}
    foreach row $rows {
        set below {}
        set above {}
        foreach values $row {
            foreach role {source drain body} {
                set net [dict get $values $role]
                if {$net in $raised} { lappend above $net } else { lappend below $net }
            }
            lappend above [dict get $values gate]
        }
        foreach side {below above} {
            set nets [lsort -unique [set $side]]
            set $side [concat [lmap net $track_order { if {$net ni $nets} continue; set net }] \
                [lmap net $nets { if {$net in $track_order} continue; set net }]]
        }
        set bottom_height 0
        set top_height 0
        foreach values $row {
            lassign [dict get $device_shape [dict get $values cell] bbox] x1 y1 x2 y2
            set bottom_height [expr {max($bottom_height, -$y1)}]
            set top_height [expr {max($top_height, $y2)}]
        }
        set centre [expr {$y + [llength $below] * $track_pitch + 0.4 + $bottom_height}]
        set connections {}

        # devices side by side, rings abutting
        set x $left
        foreach values $row {
            set device [dict get $values cell]
            set shape [dict get $device_shape $device]
            lassign [dict get $shape bbox] x1 y1 x2 y2
            set cx [expr {$x - $x1}]
            place $device $cx $centre
            set x [expr {$cx + $x2}]
            foreach role {source drain} {
                set net [dict get $values $role]
                lappend connections [list $net [expr {$net in $raised ? "above" : "below"}] \
                    [expr {$cx + [dict get $shape $role]}] [expr {$centre + [dict get $shape diffusion]}] metal1]
            }
            lappend connections [list [dict get $values body] below [expr {$cx + [dict get $shape bar]}] \
                [expr {$centre + [dict get $shape bar_bottom]}] metal1]
            lappend connections [list [dict get $values gate] above [expr {$cx + [dict get $shape gate]}] \
                [expr {$centre + [dict get $shape gate_y]}] metal1]
        }
        set right [expr {max([dict exists $::cell_right $cell] ? [dict get $::cell_right $cell] : 0, $x)}]
        dict set ::cell_right $cell $right

        # stubs and tracks
        set bottom_edge [expr {$centre - $bottom_height}]
        set top_edge [expr {$centre + $top_height}]
        foreach item $connections {
            lassign $item net side sx sy
            if {$side eq "below"} {
                set ty [expr {$bottom_edge - 0.4 - ([llength $below] - [lsearch $below $net] - 0.5) * $track_pitch}]
            } else {
                set ty [expr {$top_edge + 0.4 + ([lsearch $above $net] + 0.5) * $track_pitch}]
            }
            vline metal1 $sx $sy $ty 0.26
            via1_cross $sx $ty
            dict lappend track_points $side.$net $sx
        }
        foreach side {below above} {
            set nets [set $side]
            foreach net $nets {
                if {$side eq "below"} {
                    set ty [expr {$bottom_edge - 0.4 - ([llength $nets] - [lsearch $nets $net] - 0.5) * $track_pitch}]
                } else {
                    set ty [expr {$top_edge + 0.4 + ([lsearch $nets $net] + 0.5) * $track_pitch}]
                }
                set xs [lsort -real [dict get $track_points $side.$net]]
                if {[dict exists $spine_x $net]} {
                    set sx [dict get $spine_x $net]
                    hline metal2 $ty [expr {$sx - 0.19}] [expr {[lindex $xs end] + 0.16}] $track_width
                    via via2 $sx $ty
                    if {$net in $raised} { dict set foot $net [expr {$ty - 0.19}] }
                } else {
                    hline metal2 $ty [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $track_width
                }
            }
        }
        set track_points {}
        set y [expr {$top_edge + 0.4 + [llength $above] * $track_pitch + 0.6}]
        incr index
    }

    # spines over the whole height, a raised net's from its track up
    set spines [lmap item $spines {
        lassign $item net sx
        list $net $sx [expr {[dict exists $foot $net] ? [dict get $foot $net] : 0}]
    }]
    foreach item $spines {
        lassign $item net sx bottom
        if {$net ne "gap"} { vline metal3 $sx $bottom $y $spine_width }
    }
    remember_origin $cell
    return [list $spines $y [dict get $::cell_right $cell]]
}

# MIM unit arrays, painted in the top cell
#
# Units are drawn by mim_unit. From the top edge of a bottom plate a via2 and a metal2
# jog lead to a metal1 line in the channel left of the column, and there a via3 ties a
# shorted dummy to the column's metal4. Columns of an array have the same lines at the
# same places whatever nets they carry.
#
# columns: list of {top lines units}, units bottom up as {size line short}, line an
# index into lines or -1 for none. Returns the lines as {net x}.
proc draw_array {x0 y0 pitch largest strip_width line_count columns} {
    global line_pitch line_width
    set lines {}
    set c 0
    foreach column $columns {
        lassign $column top nets units
        set cx [expr {$x0 + $c * $pitch}]
        set line_x {}
        for {set k 0} {$k < $line_count} {incr k} {
            lappend line_x [expr {$cx - $largest / 2.0 - 0.4 - $k * $line_pitch}]
        }
        set r 0
        foreach unit $units {
            lassign $unit size line short
            set cy [expr {$y0 + $r * $pitch}]
            set half [expr {$size / 2.0}]
            set ux [grid [expr {$cx - $half}]]
            set uy [grid [expr {$cy - $half}]]
            mim_unit $ux $uy $size
            set tab [expr {$uy + $size + 0.24}]
            if {$short} { via via3 $cx $tab }
            if {$line >= 0} {
                set vx [expr {$ux + 0.05}]
                via via2 $vx $tab
                set lx [lindex $line_x $line]
                hline metal2 $tab [expr {$lx - 0.16}] $vx 0.28
                via1_cross $lx $tab
            }
            incr r
        }
        set top_y [expr {$y0 + ([llength $units] - 1) * $pitch}]
        vline metal4 $cx [expr {$y0 - $largest / 2.0}] [expr {$top_y + $largest / 2.0 + $::mim_tab}] $strip_width
        foreach net $nets x $line_x {
            vline metal1 $x [expr {$y0 - $pitch / 2.0}] [expr {$top_y + $largest / 2.0 + 0.6}] $line_width
            lappend lines [list $net $x]
        }
        incr c
    }
    return $lines
}

# The synapse and Cf array
#
# Each column's lines run under its own bottom plates, out of sight of every top
# plate. A unit's via2 and a metal2 jog across all four lines sit under the plate's
# top tab, and a grounded metal2 line fills each gap between rows, starting under the
# tab's edge, so nothing between the lines and metal4 is left open. The outer
# columns and the first and last rows are dummies on vss, so an end unit has a
# quiet plate beside it as the inner ones do. A column's metal4 strip leaves through
# the dummy row at one end; that dummy's top plate is tied down beside the strip.
#
# columns: list of {top exit lines units}, top x, s or vss, exit up, down or none,
# units bottom up as {line short} for the rows between the dummies. Returns the lines
# as {net x}.
set line_offsets {-0.63 -0.21 0.21 0.63}

proc draw_unit_array {x0 y0 columns} {
    global unit_pitch synapse_unit unit_strip line_width line_offsets mim_tab
    set half [expr {$synapse_unit / 2.0}]
    set last [expr {[llength [lindex $columns 1 3]] + 1}]
    set left [expr {$x0 - $half - 0.64}]
    set right [expr {$x0 + ([llength $columns] - 1) * $unit_pitch + $half + 0.64}]
    set lines {}
    set c 0
    foreach column $columns {
        lassign $column top exit nets units
        set cx [expr {$x0 + $c * $unit_pitch}]
        for {set r 0} {$r <= $last} {incr r} {
            set cy [expr {$y0 + $r * $unit_pitch}]
            set ux [grid [expr {$cx - $half}]]
            set uy [grid [expr {$cy - $half}]]
            set tab [expr {$uy + $synapse_unit + 0.24}]
            if {$top eq "vss"} {
                mim_unit $ux $uy $synapse_unit
                short_unit $cx $uy $tab
                tie_plate $cx $cy $tab
            } elseif {$r == 0 || $r == $last} {
                dummy_unit $ux $uy $cx $tab
                tie_plate $cx $cy $tab
            } else {
                lassign [lindex $units [expr {$r - 1}]] line short
                mim_unit $ux $uy $synapse_unit
                if {$short} { short_unit $cx $uy $tab }
                if {$line >= 0} {
                    via via2 [expr {$ux + 0.05}] $tab
                    hline metal2 $tab [expr {$ux - 0.14}] [expr {$cx + [lindex $line_offsets end] + 0.16}] 0.28
                    via1_cross [expr {$cx + [lindex $line_offsets $line]}] $tab
                }
            }
        }

        # strip, through the dummy row at its exit only
        set bottom_y [expr {$y0 + $half + $mim_tab}]
        set top_y [expr {$y0 + $last * $unit_pitch - $half - 0.14}]
        switch $exit {
            up { set top_y [expr {$y0 + $last * $unit_pitch}] }
            down { set bottom_y $y0 }
            default { set bottom_y [expr {$y0 - $half}]; set top_y [expr {$y0 + $last * $unit_pitch + $half + $mim_tab}] }
        }
        vline metal4 $cx $bottom_y $top_y $unit_strip

        foreach net $nets offset $line_offsets {
            if {$net eq ""} continue
            set x [expr {$cx + $offset}]
            vline metal1 $x $y0 [expr {$y0 + $last * $unit_pitch - 0.5}] $line_width
            lappend lines [list $net $x]
        }
        incr c
    }

    # grounded metal2 over every gap between rows, 0.14 um clear of the jogs' via metal
    for {set r 0} {$r <= $last} {incr r} {
        set cy [expr {$y0 + $r * $unit_pitch}]
        paint_box metal2 $left [expr {$cy + $half + 0.57}] $right [expr {$cy + $unit_pitch - $half - 0.14 + 0.3}]
    }
    return $lines
}

# A dummy row's unit: its top plate is tied to its own bottom plate by a mimcc and
# metal4 on the left only, so a strip can pass over the middle. The mimcc is the
# narrowest allowed (0.32 um) and 0.08 um inside the MIM, which keeps its metal4 the
# 0.3 um metal4 spacing from the strip.
proc dummy_unit {ux uy cx tab} {
    global synapse_unit
    mim_plate $ux $uy $synapse_unit
    set y1 [expr {$uy + 0.08}]
    set y2 [expr {$uy + $synapse_unit - 0.08}]
    paint_box mimcapcontact [expr {$cx - 0.92}] $y1 [expr {$cx - 0.6}] $y2
    paint_box metal4 [expr {$cx - 0.925}] [expr {$y1 - 0.005}] [expr {$cx - 0.595}] $tab
    via via3 [expr {$cx - 0.76}] $tab
}

# a unit's bottom plate tied to its top plate, the via's metal4 filled down to the plate
proc short_unit {cx uy tab} {
    global synapse_unit
    via via3 $cx $tab
    paint_box metal4 [expr {$cx - 0.21}] [expr {$uy + $synapse_unit - 0.195}] [expr {$cx + 0.21}] $tab
}

# A dummy's bottom plate down to the grounded metal2 line above it
proc tie_plate {cx cy tab} {
    global synapse_unit
    via via2 [expr {$cx + 0.76}] $tab
    paint_box metal2 [expr {$cx + 0.57}] $tab [expr {$cx + 0.95}] [expr {$cy + $synapse_unit / 2.0 + 0.6}]
}

# a dummy column, every unit a shorted dummy on vss
proc dummy_units {size rows line_count} {
    return [list vss [lrepeat $line_count vss] [lrepeat [expr {$rows + 2}] [list $size 0 1]]]
}

# switch cells, each drawn once
set device_shape {}
set origin_offset {}
set cell_right {}
set cells {
    network integrator_network.spice network_strips network_spines network_tracks network_shielded network_raised
    trim    trimdac.spice            trim_strips    trim_spines    {}             {}               {}
    synapse synapse.spice            synapse_strips synapse_spines {}             {}               {}
}
foreach {name file strips spines tracks shielded raised} $cells {
    set options [lmap setting [list $tracks $shielded $raised] { expr {$setting eq "" ? "" : [set $setting]} }]
    dict set switch_cell $name [draw_switch_cell charge_core_$name [read_devices spice/$file] \
        [set $strips] [set $spines] {*}$options]
}

# Cell row, left to right. Each instance maps the cell's nets to the top cell's, and
# a net it does not name stays inside the cell.
set instances {
    network network {vss vss vdd vdd vreset vreset x x s s n n vmem vmem phi1e phi1e phi2e phi2e reset reset}
    trim    trim    {vss vss vdd vdd vreset vreset rst reset cal cal code5 trim5 code4 trim4 code3 trim3
                     code2 trim2 code1 trim1 code0 trim0 oppose trim_oppose plate5 trim_plate5
                     plate4 trim_plate4 plate3 trim_plate3 plate2 trim_plate2 plate1 trim_plate1
                     plate0 trim_plate0 half_down trim_half_down half_up trim_half_up}
}
for {set i 0} {$i < 8} {incr i} {
    lappend instances syn$i synapse [list vss vss vdd vdd vreset vreset mask mask phi1 phi1 phi2 phi2 \
        spike spike$i sign s$i w3 w${i}_3 w2 w${i}_2 w1 w${i}_1 w0 w${i}_0 \
        plate3 syn${i}_plate3 plate2 syn${i}_plate2 plate1 syn${i}_plate1 plate0 syn${i}_plate0]
}

load charge_core
set x 0.0
set row_top 0.0
set spine_at {}
foreach {instance cell nets} $instances {
    lassign [dict get $switch_cell $cell] spines height width
    place charge_core_$cell $x 0
    foreach item $spines {
        lassign $item net sx foot
        set global [expr {$net eq "shield" ? "shield" : ([dict exists $nets $net] ? [dict get $nets $net] : "")}]
        if {$global ne ""} { lappend spine_at [list $global [expr {$x + $sx}] $height $instance $foot] }
    }
    set row_top [expr {max($row_top, $height)}]
    set x [expr {$x + $width + 2.0}]
}
set row_right $x

proc spine_x {net {instance ""}} {
    global spine_at
    foreach item $spine_at {
        lassign $item name x height owner
        if {$name eq $net && ($instance eq "" || $owner eq $instance)} { return $x }
    }
    fail "no spine for $net"
}

proc spine_foot {net} {
    global spine_at
    foreach item $spine_at {
        lassign $item name x height owner foot
        if {$name eq $net} { return $foot }
    }
    fail "no spine for $net"
}

# buses under the cell row, port spines down to the bottom edge
set bottom [expr {-1.0 - [llength $buses] * $bus_pitch}]
set index 0
foreach net $buses {
    dict set bus_y $net [expr {-1.0 - $index * $bus_pitch}]
    incr index
}
foreach item $spine_at {
    lassign $item net sx height instance foot
    if {$net eq "shield"} { set net vss }
    if {[dict exists $bus_y $net]} {
        set y [dict get $bus_y $net]
        vline metal3 $sx [expr {$y - 0.3}] 0 $spine_width
        via via3 $sx $y
        dict lappend bus_points $net $sx
    } elseif {![string match *plate* $net] && $net ni {x n s} && $foot == 0} {
        vline metal3 $sx $bottom 0 $spine_width
    }
}
dict for {net points} $bus_points {
    set points [lsort -real $points]
    hline metal4 [dict get $bus_y $net] [expr {[lindex $points 0] - 0.3}] [expr {[lindex $points end] + 0.3}] $bus_width
}

# channel tracks over the cell row, from the spines below and the array lines above
set channel_nets {vss vmem trim_oppose trim_plate5 trim_plate4 trim_plate3 trim_plate2 trim_plate1 trim_plate0
                  trim_half_down trim_half_up}
for {set i 0} {$i < 8} {incr i} {
    foreach k {3 2 1 0} { lappend channel_nets syn${i}_plate$k }
}
set channel_bottom [expr {$row_top + 1.0}]
set index 0
foreach net $channel_nets {
    dict set track_y $net [expr {$channel_bottom + ($index + 0.5) * $track_pitch}]
    incr index
}
set channel_top [expr {$channel_bottom + [llength $channel_nets] * $track_pitch + 0.5}]

# s bus for Caz, x bus under the synapse and Cf array, then the arrays
set s_y [expr {$channel_top + 1.5}]
set x_y [expr {$s_y + 2.8}]
set array_y [expr {$s_y + 5.5}]

# Risers of the network, each between grounded lines: n up past the arrays to Caz's
# bus, s to its bus on either side of the arrays, x only as far as its own bus.
set riser_nets {}
foreach item $spine_at {
    lassign $item net sx height owner
    if {$owner ne "network"} continue
    if {$net in {n s x} || ($net in {vss shield} && $sx < [spine_x x network] + 1.5)} { lappend riser_nets [list $net $sx $height] }
}
set riser_left [lindex [lindex $riser_nets 0] 1]
set riser_right [lindex [lindex $riser_nets end] 1]

# Caz left of the risers, its last column 3 um clear of them
set caz_x0 [expr {$riser_left - 3.0 - 1.14 - ($caz_columns + 1) * $unit_pitch}]
set columns [list [dummy_units $synapse_unit $caz_rows 1]]
for {set c 0} {$c < $caz_columns} {incr c} {
    set units [list [list $synapse_unit -1 1]]
    for {set r 0} {$r < $caz_rows} {incr r} { lappend units [list $synapse_unit 0 0] }
    lappend units [list $synapse_unit -1 1]
    lappend columns [list n s $units]
}
lappend columns [dummy_units $synapse_unit $caz_rows 1]
set caz_lines [draw_array $caz_x0 $array_y $unit_pitch $synapse_unit $strip_width 1 $columns]
set caz_top [expr {$array_y + ($caz_rows + 1) * $unit_pitch}]

# synapse and Cf array right of the risers, a dummy column at each side
set main_x0 [expr {$riser_right + 3.0 + 1.4 + $unit_pitch}]
set units {}
foreach bit $synapse_rows {
    if {$bit eq "-"} { lappend units {-1 1} } else { lappend units [list [expr {3 - $bit}] 0] }
}
set columns [list [list vss none {} {}]]
set synapse 0
foreach kind $unit_columns {
    if {$kind eq "S"} {
        lappend columns [list x down [lmap k {3 2 1 0} { set _ syn${synapse}_plate$k }] $units]
        incr synapse
    } else {
        lappend columns [list s up {vmem vmem vmem vmem} [lmap unit $units { list 0 0 }]]
    }
}
lappend columns [list vss none {} {}]
set main_lines [draw_unit_array $main_x0 $array_y $columns]
set main_top [expr {$array_y + ([llength $synapse_rows] + 1) * $unit_pitch}]
set main_columns $columns
set main_right [expr {$main_x0 + ([llength $columns] - 1) * $unit_pitch}]

# Below the array the lines pass under a grounded metal2 sheet, so the strips of x
# on their way down and the x bus never see them. The sheet and the right dummy
# column's strip are tied to a metal3 line from the risers' grounded neighbour, under
# the x bus's own grounded line.
set ground_y [expr {$x_y - 1.3}]
paint_box metal2 [expr {$main_x0 - 1.64}] [expr {$ground_y - 0.5}] [expr {$main_right + 1.64}] \
    [expr {$array_y - $synapse_unit / 2.0 - 0.14 + 0.3}]
for {set c 0} {$c < [llength $columns] - 1} {incr c} {
    via via2 [expr {$main_x0 + ($c + 0.5) * $unit_pitch}] $ground_y
}
vline metal4 $main_right [expr {$ground_y - 0.25}] $array_y $unit_strip
via via3 $main_right $ground_y
hline metal3 $ground_y [expr {$riser_right - 0.15}] [expr {$main_right + 0.3}] 0.4

# trim DAC array right of the main one, level with its top
set trim_x0 [expr {$main_right + $unit_pitch + 1.0}]
set trim_rows [string length [lindex $trim_columns 0]]
set trim_y0 [expr {$main_top - ($trim_rows + 1) * $unit_pitch}]
set largest [tcl::mathfunc::max $trim_unit {*}[dict values $trim_sizes]]
set columns [list [dummy_units $trim_unit $trim_rows 5]]
foreach text $trim_columns {
    set nets {}
    foreach letter [split $text ""] {
        if {$letter ne "-" && "trim_[dict get $trim_nets $letter]" ni $nets} { lappend nets trim_[dict get $trim_nets $letter] }
    }
    if {[llength $nets] > 5} { fail "trim column $text needs more than five lines" }
    while {[llength $nets] < 5} { lappend nets [lindex $nets 0] }
    set units [list [list $trim_unit -1 1]]
    foreach letter [split $text ""] {
        set size [expr {[dict exists $trim_sizes $letter] ? [dict get $trim_sizes $letter] : $trim_unit}]
        if {$letter eq "-"} {
            lappend units [list $size -1 1]
        } else {
            lappend units [list $size [lsearch $nets trim_[dict get $trim_nets $letter]] 0]
        }
    }
    lappend units [list $trim_unit -1 1]
    lappend columns [list s $nets $units]
}
lappend columns [dummy_units $trim_unit $trim_rows 5]
set trim_lines [draw_array $trim_x0 $trim_y0 $unit_pitch $largest $strip_width 5 $columns]
set trim_columns_drawn $columns

# column strips to their buses: x down, s of Cf and the trim DAC up to a bus over the arrays
set top_s_y [expr {$main_top + $synapse_unit / 2.0 + 2.0}]
set n_y [expr {$caz_top + $synapse_unit / 2.0 + 2.0}]
foreach {x0 columns width} [list $main_x0 $main_columns $unit_strip $trim_x0 $trim_columns_drawn $strip_width] {
    set c 0
    foreach column $columns {
        set cx [expr {$x0 + $c * $unit_pitch}]
        switch [lindex $column 0] {
            x { vline metal4 $cx $x_y $array_y $width; lappend x_points $cx }
            s { vline metal4 $cx $main_top $top_s_y $width; lappend top_s_points $cx }
        }
        incr c
    }
}
for {set c 1} {$c <= $caz_columns} {incr c} {
    set cx [expr {$caz_x0 + $c * $unit_pitch}]
    vline metal4 $cx $caz_top $n_y $strip_width
    lappend n_points $cx
}

# array lines: Caz's straight onto the s bus, the others down to their tracks
foreach item $caz_lines {
    lassign $item net lx
    if {$net eq "s"} {
        vline metal1 $lx [expr {$s_y - 0.2}] $array_y $line_width
        via via1 $lx $s_y
        via via2 $lx $s_y
        via via3 $lx $s_y
        paint_box metal3 [expr {$lx - 0.25}] [expr {$s_y - 0.25}] [expr {$lx + 0.25}] [expr {$s_y + 0.25}]
        lappend s_points $lx
    } else {
        set ty [dict get $track_y $net]
        vline metal1 $lx [expr {$ty - 0.2}] $array_y $line_width
        via1_cross $lx $ty
        dict lappend track_points $net $lx
    }
}
foreach lines [list $main_lines $trim_lines] y0 [list $array_y $trim_y0] {
    foreach item $lines {
        lassign $item net lx
        set ty [dict get $track_y $net]
        vline metal1 $lx [expr {$ty - 0.2}] $y0 $line_width
        via1_cross $lx $ty
        dict lappend track_points $net $lx
    }
}

# cell spines up to their tracks
foreach item $spine_at {
    lassign $item net sx height
    if {![dict exists $track_y $net]} continue
    set ty [dict get $track_y $net]
    vline metal3 $sx $height [expr {$ty + 0.2}] $spine_width
    via via2 $sx $ty
    dict lappend track_points $net $sx
}
dict for {net points} $track_points {
    set points [lsort -real $points]
    hline metal2 [dict get $track_y $net] [expr {[lindex $points 0] - 0.2}] [expr {[lindex $points end] + 0.2}] $track_width
}

# risers and their grounded neighbours
set riser_top [expr {$n_y + 2.0}]
foreach item $riser_nets {
    lassign $item net sx height
    switch $net {
        n { vline metal3 $sx $height [expr {$n_y + 0.3}] $spine_width; via via3 $sx $n_y; lappend n_points $sx }
        x { vline metal3 $sx $height [expr {$x_y + 0.3}] $spine_width; via via3 $sx $x_y; lappend x_points $sx }
        s {
            vline metal3 $sx $height [expr {$top_s_y + 0.3}] $spine_width
            via via3 $sx $s_y
            via via3 $sx $top_s_y
            lappend s_points $sx
            lappend top_s_points $sx
        }
        default {
            vline metal3 $sx $height $riser_top $spine_width
            via via2 $sx [dict get $track_y vss]
        }
    }
}

# x, n and both s buses on metal4, each with a grounded line on its far side from the
# arrays, tied to the grounded risers it crosses
foreach net {x n s top_s} y [list $x_y $n_y $s_y $top_s_y] side {-1 1 -1 1} {
    set points [lsort -real [set ${net}_points]]
    set left [expr {[lindex $points 0] - 0.8}]
    set right [expr {[lindex $points end] + 0.8}]
    hline metal4 $y $left $right 1.0
    dict set bus_span $net [list $left $right $y]
    hline metal4 [expr {$y + $side * 1.3}] $left $right 0.6
    foreach item $riser_nets {
        lassign $item riser sx
        if {$riser in {vss shield} && $sx > $left && $sx < $right} { via via3 $sx [expr {$y + $side * 1.3}] }
    }
}
lassign [dict get $bus_span s] left right y
set tie [expr {$left - 1.0}]
hline metal4 [expr {$y - 1.3}] $tie $left 0.6
via via3 $tie [expr {$y - 1.3}]
vline metal3 $tie [expr {[dict get $track_y vss] - 0.2}] [expr {$y - 1.1}] $spine_width
via via2 $tie [dict get $track_y vss]
set points [lsort -real [dict get $track_points vss]]
hline metal2 [dict get $track_y vss] [expr {$tie - 0.2}] [lindex $points 0] $track_width


# port labels, numbered in the schematic's order
set ports {vdd vss vreset spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0}
for {set i 7} {$i >= 0} {incr i -1} { lappend ports w${i}_3 w${i}_2 w${i}_1 w${i}_0 s$i }
lappend ports mask phi1 phi2 phi1e phi2e reset trim5 trim4 trim3 trim2 trim1 trim0 cal s n vmem
set number 1
foreach port $ports {
    if {[dict exists $bus_y $port]} {
        set points [lsort -real [dict get $bus_points $port]]
        set px [lindex $points 0]
        set py [dict get $bus_y $port]
        box [grid [expr {$px - 0.2}]]um [grid [expr {$py - 0.2}]]um [grid [expr {$px + 0.2}]]um [grid [expr {$py + 0.2}]]um
        label $port c metal4
    } elseif {[dict exists $bus_span $port]} {
        lassign [dict get $bus_span $port] px right py
        box [grid [expr {$px + 0.1}]]um [grid [expr {$py - 0.3}]]um [grid [expr {$px + 0.7}]]um [grid [expr {$py + 0.3}]]um
        label $port c metal4
    } else {
        # A raised spine ends inside the network cell, so its label gets metal3 of its own.
        set px [spine_x $port]
        set py [expr {[spine_foot $port] == 0 ? $bottom : [spine_foot $port]}]
        paint_box metal3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$py + 0.5}]
        label $port c metal3
    }
    port make $number
    incr number
}

# write
select top cell
set size [select bbox]
puts [format "charge_core: %.2f x %.2f um" [expr {([lindex $size 2] - [lindex $size 0]) * 0.005}] \
    [expr {([lindex $size 3] - [lindex $size 1]) * 0.005}]]
file mkdir build/layout
cd build/layout
writeall force
gds write charge_core
quit -noprompt
