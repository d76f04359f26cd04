# SETTINGS
# Coordinates are in um. A cell's origin is on its mirror axis, at the centre of its vss rail.
set width 6.7
set height 4.9

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A contact of the given size centred on x y
proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {name layer x y {port 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} {
        port make
    }
}

proc units_per_um {} {
    box values 0 0 1um 1um
    return [lindex [box values] 2]
}

proc generate {name type parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    set bounds [box values]
    set units [units_per_um]
    return [lmap value $bounds {expr {double($value) / $units}}]
}

# Draws a kit device from its generator with its gate centred on x y. A device with a gate
# contact on one end only is shifted by half the missing contact, measured on a twin with both.
proc device {name type x y args} {
    set parameters [sky130::${type}_defaults]
    dict set parameters guard 0
    foreach {key value} $args {
        dict set parameters $key $value
    }
    lassign [generate $name $type $parameters] x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2}]
    if {[dict exists $parameters topc] && [dict get $parameters topc] != [dict get $parameters botc]} {
        set top [dict get $parameters topc]
        dict set parameters topc 1
        dict set parameters botc 1
        lassign [generate ${name}_twin $type $parameters] twin_x1 twin_y1 twin_x2 twin_y2
        delete
        set half [expr {($twin_y2 - $twin_y1) / 2}]
        set centre [expr {$top ? $y2 - $half : $y1 + $half}]
    }
    select cell $name
    move e [expr {$x - ($x1 + $x2) / 2}]um
    move n [expr {$y - $centre}]um
    select clear
}

# BIT CELL
# The q half lies left of the axis and the qb half mirrors it. The read stack sits on the axis.
# The dummy variant has no wordline or bitline pads. Its access gates and drains are tied to
# vss in local interconnect, so real lines can cross it on their own tracks. Its pull-up drains
# are not joined to its storage nodes, so it draws nothing from the cells' rail in sleep.
proc bitcell {name dummy} {
    global width
    load $name
    set contacts {viasrc 0 viadrn 0 viagate 0}

    # latch and write access
    foreach {side sign} {q -1 qb 1} {
        device xaccess_$side sky130_fd_pr__nfet_01v8_lvt [expr {$sign * 2.8}] 1.555 \
            w 1.68 l 0.25 topc 0 {*}$contacts
        device xpull_down_$side sky130_fd_pr__nfet_01v8 [expr {$sign * 1.5}] 2.0 \
            w 0.42 l 0.5 botc 0 {*}$contacts
        device xpull_up_$side sky130_fd_pr__pfet_01v8_lvt [expr {$sign * 1.5}] 3.45 \
            w 0.42 l 2 topc 0 botc 0 {*}$contacts
    }

    # read stack, sharing its middle contact
    device xread_data sky130_fd_pr__nfet_01v8_lvt -0.27 1.745 w 1.26 l 0.25 botc 0 {*}$contacts
    device xread_access sky130_fd_pr__nfet_01v8_lvt 0.27 1.745 w 1.26 l 0.25 topc 0 {*}$contacts

    # coupling capacitor over the q half, its bottom plate contact turned to the left
    device xcouple sky130_fd_pr__cap_mim_m3_1 -2.03 2.2 w 2 l 2
    select cell xcouple
    sideways
    select clear

    # WELL AND TAPS
    set half [expr {$width / 2}]
    rect nwell -$half 2.74 $half 4.54
    rect nsd -0.205 3.95 0.205 4.36
    cut nsc 0 4.155 0.17
    foreach x {-1.105 1.105} {
        rect psd [expr {$x - 0.205}] -0.205 [expr {$x + 0.205}] 0.205
        cut psc $x 0 0.17
    }

    # RAILS
    # vss on the bottom edge, vcell for the pull-up sources, vdd for the nwell tap
    rect m1 -$half -0.16 $half 0.16
    rect m1 -$half 3.29 $half 3.61
    rect m1 -$half 4.0 $half 4.31
    foreach x {-1.105 -0.54 1.105} {
        cut mcon $x 0 0.17
    }
    cut mcon 0 3.45 0.17
    cut mcon 0 4.155 0.17

    # LOCAL INTERCONNECT
    foreach sign {-1 1} {
        set inner [expr {$sign * 1.105}]
        # storage node: access, pull-down and pull-up drains; in the dummy it stops short of the
        # pull-up drain, above the cross-coupling contact of its side
        set top [expr {$dummy ? ($sign < 0 ? 2.75 : 3.04) : 3.68}]
        rect li [expr {$sign * 2.73}] 2.3 [expr {$sign * 2.445}] $top
        rect li [expr {$sign * 2.615}] 1.9 [expr {$sign * 1.81}] 2.1
        # gate strip from pull-down to pull-up, in poly with a landing for the cross-coupling
        rect poly [expr {$sign * 1.75}] 2.6 [expr {$sign * 1.25}] 3.15
        rect li [expr {$sign * 1.585}] 2.4 [expr {$sign * 1.415}] 3.005
        # pull-down source to vss
        rect li [expr {$inner - 0.085}] -0.165 [expr {$inner + 0.085}] 1.8
    }
    rect li -0.625 -0.165 -0.455 1.2
    rect li -0.355 2.6 -0.185 3.005
    rect li -0.44 3.3 0.44 3.68
    rect li -0.17 3.95 0.17 4.36

    # CROSS-COUPLING
    # The two wires pass each other at different heights; otherwise the halves mirror.
    rect m1 -2.76 2.375 1.65 2.64
    cut mcon -2.5875 2.52 0.17
    cut mcon 1.5 2.52 0.17
    rect m1 -1.65 2.8 2.76 3.065
    cut mcon -1.5 2.92 0.17
    cut mcon -0.27 2.92 0.17
    cut mcon 2.5875 2.92 0.17

    # WORDLINE AND BITLINE PADS
    if {!$dummy} {
        foreach x {-2.8 2.8} {
            rect m1 [expr {$x - 0.2}] 0.31 [expr {$x + 0.2}] 0.57
            cut mcon $x 0.44 0.17
        }
        rect m1 0.1 0.72 0.44 0.98
        cut mcon 0.27 0.84 0.17
        foreach x {-3.07 0.54 3.07} {
            rect m1 [expr {$x - 0.13}] 1.24 [expr {$x + 0.13}] 1.9
            rect m2 [expr {$x - 0.13}] 1.57 [expr {$x + 0.13}] 1.89
            cut mcon $x 1.385 0.17
            cut via1 $x 1.73 0.26
        }
    } else {
        # access gates and drains to vss
        foreach sign {-1 1} {
            rect li [expr {$sign * 3.155}] -0.165 [expr {$sign * 2.635}] 0.525
            rect li [expr {$sign * 3.155}] -0.165 [expr {$sign * 2.985}] 0.8
            cut mcon [expr {$sign * 2.895}] 0 0.17
        }
        rect li 0.105 -0.165 0.625 0.925
        rect li 0.455 -0.165 0.625 1.2
        cut mcon 0.365 0 0.17
    }

    # CAPACITOR PLATES
    # The plates stay clear of rbl, which they would otherwise load by about 0.2 fF a cell.
    # q reaches the bottom plate on its contact end. qb climbs to a metal3 pad on its own
    # side, kept 1.34 um from the capacitor, and joins the top plate through via3 and metal4.
    cut via1 -2.17 2.51 0.26
    rect m2 -2.74 2.3 -2.04 2.72
    cut via2 -2.56 2.51 0.28
    cut via1 1.9 2.935 0.26
    rect m2 1.77 2.77 2.42 3.1
    cut via2 2.19 2.935 0.28
    rect m3 1.9 2.65 2.4 3.2
    rect m4 -0.8 2.6 2.4 3.2
    # qb to the top plate
    cut via3 2.16 2.935 0.32
}

# ARRAY
# Rows run upwards and columns to the right; the dummy ring takes rows -1 and $rows, columns -1
# and $columns.
proc name {row column} {
    return [string map {- m} ${row}_$column]
}

proc dummy {row column} {
    global rows columns
    return [expr {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns}]
}

proc place {top} {
    global rows columns width height
    load $top
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set dummy [dummy $row $column]
            getcell [expr {$dummy ? "botkeep_dummy" : "botkeep_bitcell"}] child 0 0 parent [expr {$column * $width}]um [expr {$row * $height}]um
            identify [expr {$dummy ? "xdummy" : "xcell"}]_[name $row $column]
        }
    }
}

# WIRING
# Magic checks a via against the paint of its own cell, so each via that lands on a cell's
# rail brings its own piece of that rail.
proc rail_via {x bottom top} {
    rect m1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
    cut via1 $x [expr {($bottom + $top) / 2}] 0.26
}

# Wordlines of every row on metal1 from left to right, their pins at x = pin
# Lines are at minimum width between the cells' pads, which keeps them apart and cuts their
# coupling to each other and to the rails.
proc wordlines {left right pin} {
    global rows height
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $height}]
        rect m1 $left [expr {$y + 0.43}] $right [expr {$y + 0.57}]
        rect m1 $left [expr {$y + 0.95}] $right [expr {$y + 1.09}]
        tag wwl$row m1 $pin [expr {$y + 0.5}] 1
        tag rwl$row m1 $pin [expr {$y + 1.02}] 1
    }
}

# bl, rbl and blb of every column on metal2 from bottom to the top of the core, pins at y = pin
proc bitlines {bottom pin} {
    global rows columns width height
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width}]
        foreach {line offset} {bl -3.01 rbl 0.48 blb 3.01} {
            rect m2 [expr {$x + $offset - 0.07}] $bottom [expr {$x + $offset + 0.07}] [expr {$rows * $height}]
            tag $line$column m2 [expr {$x + $offset}] $pin 1
        }
    }
}

# Storage node names on the cross-coupling wires of the cell at x y
proc nodes {x y q qb port} {
    rect m1 [expr {$x - 2.4}] [expr {$y + 2.375}] [expr {$x - 2.0}] [expr {$y + 2.64}]
    rect m1 [expr {$x + 2.0}] [expr {$y + 2.8}] [expr {$x + 2.4}] [expr {$y + 3.065}]
    tag $q m1 [expr {$x - 2.2}] [expr {$y + 2.5}] $port
    tag $qb m1 [expr {$x + 2.2}] [expr {$y + 2.93}] $port
}

# CHECK AND WRITE
proc check {top out} {
    load $top
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "magic drc errors in $top: $errors"
    if {$errors != 0} {
        error "$top has $errors drc errors"
    }
    gds write $out/$top.gds
}
