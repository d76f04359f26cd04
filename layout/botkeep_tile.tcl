# SETTINGS
set rows 4
set columns 3
set struck_row 1
set struck_column 1
set out build/layout

# WIRING
proc wiring {} {
    global rows columns width height struck_row struck_column
    set bottom [expr {-$height - 0.16}]
    set top [expr {($rows + 1) * $height}]
    set core_left [expr {-$width / 2}]
    set core_right [expr {($columns - 0.5) * $width}]

    # wordlines across the core, bitlines up it
    wordlines $core_left $core_right [expr {$core_left + 1}]
    bitlines 0 [expr {$height / 2}]

    # supply straps in the dummy columns join every row's rails
    foreach column [list -1 $columns] {
        set x [expr {$column * $width}]
        foreach {offset level} {-1.17 0 -0.3 3.45 0.6 4.155} {
            rect m2 [expr {$x + $offset - 0.13}] $bottom [expr {$x + $offset + 0.13}] $top
            for {set row -1} {$row <= $rows} {incr row} {
                set y [expr {$row * $height + $level}]
                rail_via [expr {$x + $offset}] [expr {$y - 0.155}] [expr {$y + 0.155}]
            }
        }
    }
    tag vss m2 [expr {-$width - 1.17}] [expr {$height / 2}] 1
    tag vcell m2 [expr {-$width - 0.3}] [expr {$height / 2}] 1
    tag vdd m2 [expr {-$width + 0.6}] [expr {$height / 2}] 1

    # storage nodes, on each cell's cross-coupling wires
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {$column * $width}]
            set y [expr {$row * $height}]
            if {$row == $struck_row && $column == $struck_column} {
                set q strike_q
                set qb strike_qb
            } elseif {[dummy $row $column]} {
                set q dummy_q_[name $row $column]
                set qb dummy_qb_[name $row $column]
            } else {
                set q q_[name $row $column]
                set qb qb_[name $row $column]
            }
            nodes $x $y $q $qb [expr {$q eq "strike_q"}]
        }
    }
}

# BUILD
# A Tcl error would leave magic waiting at its prompt, so every failure ends the run here.
if {[catch {
    source layout/botkeep_cell.tcl
    file mkdir $out
    file delete -force $out/botkeep_tile.gds
    bitcell botkeep_bitcell 0
    bitcell botkeep_dummy 1
    place botkeep_tile
    wiring
    check botkeep_tile $out
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
