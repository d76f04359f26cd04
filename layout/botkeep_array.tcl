# SETTINGS
set rows 16
set columns 16
set pairs 8
# the header's length sets its leakage in sleep, which holds the cells' rail up
set header_length 0.9
set out build/layout

# RAILS
# Each row's band between the MIMs carries three metal4 straps, one per metal1 line of the cells:
# net, the line's height, the strap's bottom and top, the riser's place right of a cell's axis.
# vss is the next row's line. Metal3 in a cell stays 1.34 um from both MIMs (capm.11), which
# leaves their pads 1.04 to 3.06 um right of the axis.
set straps {
    vcell 3.45 3.64 4.04 1.28
    vdd 4.155 4.34 4.74 1.74
    vss 4.9 5.04 5.66 2.2
}
# The spines keep clear of the MIM contacts that stick 0.61 um out of the left column.
set spine_offset 1.55
set spine_width 1.0
set spine_pitch 1.4

# A metal1 line at y1 joins a metal4 strap at y2 through via1, a metal2 riser, via2 and via3.
proc stack {x y1 y2} {
    rail_via $x [expr {$y1 - 0.155}] [expr {$y1 + 0.155}]
    rect m2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.185}] [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y2 - 0.17}] [expr {$x + 0.64}] [expr {$y2 + 0.17}]
    cut via2 $x $y2 0.28
    cut via3 $x $y2 0.32
}

proc tap {type x y} {
    rect ${type}sd [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    cut ${type}sc $x $y 0.17
    cut li $x $y 0.34
    cut mcon $x $y 0.17
}

# WIRING
proc wiring {} {
    global rows columns pairs width height straps spine_offset spine_width spine_pitch header_length
    set bottom [expr {-$height - 0.33}]
    set ring_left [expr {-1.5 * $width}]
    set ring_right [expr {($columns + 0.5) * $width}]
    set core_right [expr {($columns - 0.5) * $width}]
    set left [expr {$ring_left - $spine_offset - 2 * $spine_pitch - $spine_width / 2}]
    set asleep [expr {$ring_right + $spine_offset + 2 * $spine_pitch + 1.2}]
    set header [expr {$asleep + 2.5}]
    set follower [expr {$header + 2.6}]
    set right [expr {$follower + 2.7}]

    # wordlines to the left edge, bitlines to the bottom edge
    wordlines $left $core_right [expr {$left + 0.3}]
    bitlines $bottom [expr {$bottom + 0.2}]

    # straps, their stacks in every column, and the spines on both sides
    # Row -2 holds only the bottom row's vss strap, the top row only vcell and vdd.
    set spine_bottom [expr {-2 * $height + 5.04}]
    set spine_top [expr {$rows * $height + 4.74}]
    set index 0
    foreach {net line strap_bottom strap_top riser} $straps {
        set offset [expr {$spine_offset + $index * $spine_pitch}]
        set spines [list [expr {$ring_left - $offset}] [expr {$ring_right + $offset}]]
        foreach x $spines {
            rect m3 [expr {$x - $spine_width / 2}] $spine_bottom [expr {$x + $spine_width / 2}] $spine_top
        }
        set first [expr {$net eq "vss" ? -2 : -1}]
        for {set row $first} {$row <= $first + $rows + 1} {incr row} {
            set y [expr {$row * $height}]
            set y1 [expr {$y + $strap_bottom}]
            set y2 [expr {$y + $strap_top}]
            rect m4 $left $y1 $right $y2
            foreach x $spines {
                rect via3 [expr {$x - 0.4}] [expr {$y1 + 0.04}] [expr {$x + 0.4}] [expr {$y2 - 0.04}]
            }
            for {set column -1} {$column <= $columns} {incr column} {
                stack [expr {$column * $width + $riser}] [expr {$y + $line}] [expr {($y1 + $y2) / 2}]
            }
        }
        tag $net m3 [lindex $spines 0] [expr {$spine_bottom + 2.5}] [expr {$net ne "vcell"}]
        incr index
    }

    # header and follower pairs, one for every two rows
    # Header: source vdd, drain vcell, gate asleep, n-well on vdd. Follower: drain and gate vdd,
    # source vcell, on the substrate.
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set y [expr {2 * $pair * $height}]
        device xheader_$pair sky130_fd_pr__pfet_01v8_lvt $header [expr {$y + 2.9}] w 4 l $header_length
        rect nwell [expr {$header - 2.4}] [expr {$y + 0.4}] [expr {$header + 0.97}] [expr {$y + 5.4}]
        tap n [expr {$header - 1.9}] [expr {$y + 4.54}]
        stack [expr {$header - 1.9}] [expr {$y + 4.54}] [expr {$y + 4.54}]
        set contact [expr {$header_length / 2 + 0.145}]
        stack [expr {$header - $contact}] [expr {$y + 4.54}] [expr {$y + 4.54}]
        stack [expr {$header + $contact}] [expr {$y + 3.84}] [expr {$y + 3.84}]
        rail_via $asleep [expr {$y + 0.43}] [expr {$y + 0.73}]
        rect m1 $asleep [expr {$y + 0.465}] $header [expr {$y + 0.695}]

        device xfollower_$pair sky130_fd_pr__nfet_01v8_lvt $follower [expr {$y + 6.5}] w 0.42 l 1
        stack [expr {$follower - 0.645}] [expr {$y + 6.5}] [expr {$y + 4.54}]
        stack [expr {$follower + 0.645}] [expr {$y + 6.5}] [expr {$y + 3.84}]
        rect m1 [expr {$follower - 0.845}] [expr {$y + 6.345}] [expr {$follower - 0.1}] [expr {$y + 7.1}]
        tap p [expr {$follower + 1.9}] [expr {$y + 5.35}]
        stack [expr {$follower + 1.9}] [expr {$y + 5.35}] [expr {$y + 5.35}]
    }
    rect m2 [expr {$asleep - 0.15}] $bottom [expr {$asleep + 0.15}] [expr {($pairs - 1) * 2 * $height + 0.9}]
    tag asleep m2 $asleep [expr {$bottom + 0.2}] 1

    # storage nodes
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set prefix [expr {[dummy $row $column] ? "dummy_" : ""}]
            set name [name $row $column]
            nodes [expr {$column * $width}] [expr {$row * $height}] ${prefix}q_$name ${prefix}qb_$name 0
        }
    }
}

# BUILD
# Cells step without mirroring: each carries its own n-well band, taps and rails, and the
# tile passes the full rules stepped alike.
# A Tcl error would leave magic waiting at its prompt, so every failure ends the run here.
if {[catch {
    source layout/botkeep_cell.tcl
    file mkdir $out
    file delete -force $out/botkeep_array.gds
    bitcell botkeep_bitcell 0
    bitcell botkeep_dummy 1
    place botkeep_array
    wiring
    check botkeep_array $out
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
