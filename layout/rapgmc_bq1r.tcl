# SIZES
set unit 5.0                    ;# MIM unit side, um
set c1_fixed 28                 ;# units a side
set c1_switched 33
set c1_columns 11
set c1_switch_width 20.0        ;# total, two fingers
set c2_fixed 5
set c2_switched 11
set c2_columns 11
set c2_switch_width 8.0
set switch_length 0.15
set plate_space 1.2             ;# between plates of different nets (capm.2b, capm.11)
set contact_free 1.6            ;# plate strip left free of the MIM contact
set triode_width 6.0
set triode_length 2.0

# HELPERS
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

# place a generated device with its fixed box's lower-left corner at x y and
# return its drawn extent
proc device {name x y type args} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set extent {}
    foreach value [box values] {lappend extent [magic::i2u $value]}
    select clear
    return $extent
}

proc new_cell {name} {
    file delete $name.mag
    load $name -silent
}

# BANK PLAN
# The minus half of a bank is the plus half turned through 180 degrees about
# the array centre, units, wiring and switch alike, so both sides see the same
# parasitics. Each switched row holds one side, and the switched rows take the
# mirrored row pairs nearest the centre. Fixed rows interleave both sides.
# A plan is a list of row kinds (p, n or f) and a list of slot sides for each
# row (p, n, or s for a spare), bottom row first.
proc bank_plan {fixed switched columns} {
    if {min($fixed, $switched) < 4} {
        error "a bank half of fewer than four units cannot be interleaved"
    }
    set side_rows [expr {($switched + $columns - 1) / $columns}]
    set fixed_rows [expr {(2 * $fixed + $columns - 1) / $columns}]
    set kinds [switched_rows [expr {2 * $side_rows + $fixed_rows}] $side_rows]
    set slots [fixed_slots $kinds $columns $fixed]

    # spares of the switched rows: the ends of the plus row nearest the
    # centre, and their images
    set rows [llength $kinds]
    set inner [lindex [lsort -command [list nearer [expr {($rows - 1) / 2.0}]] \
        [lsearch -all $kinds p]] 0]
    set extra [expr {$side_rows * $columns - $switched}]
    for {set spare 0} {$spare < $extra} {incr spare} {
        set column [expr {$spare % 2 ? $spare / 2 : $columns - 1 - $spare / 2}]
        lset slots $inner $column s
        lset slots [expr {$rows - 1 - $inner}] [expr {$columns - 1 - $column}] s
    }
    return [list $kinds $slots]
}

proc nearer {middle a b} {
    return [expr {abs($a - $middle) < abs($b - $middle) ? -1 : 1}]
}

# the side of each switched pair is chosen so that the plus rows stay centred
proc switched_rows {rows side_rows} {
    set kinds [lrepeat $rows f]
    set sum 0.0
    for {set pair [expr {$side_rows - 1}]} {$pair >= 0} {incr pair -1} {
        set upper [expr {$rows / 2 + $pair + ($rows % 2)}]
        set lower [expr {$rows - 1 - $upper}]
        set distance [expr {$upper - ($rows - 1) / 2.0}]
        set plus [expr {$sum <= 0 ? $upper : $lower}]
        lset kinds $upper n
        lset kinds $lower n
        lset kinds $plus p
        set sum [expr {$sum + ($plus == $upper ? $distance : -$distance)}]
    }
    return $kinds
}

# Fixed slots go in image pairs. The outermost pairs are spares, and every
# other pair, row by row, puts its plus unit on whichever slot keeps the
# running plus centroid nearest the centre.
proc fixed_slots {kinds columns fixed} {
    set rows [llength $kinds]
    set slots {}
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend slots [lrepeat $columns [lindex $kinds $row]]
        if {[lindex $kinds $row] ne "f"} continue
        for {set column 0} {$column < $columns} {incr column} {
            set offset [expr {($row * $columns + $column) * 2 - ($rows * $columns - 1)}]
            if {$offset == 0} {lset slots $row $column s}
            if {$offset >= 0} continue
            set dy [expr {$row - ($rows - 1) / 2.0}]
            set dx [expr {$column - ($columns - 1) / 2.0}]
            lappend pairs [list $row $column $dy $dx [expr {hypot($dy, $dx)}]]
        }
    }
    set extra [expr {[llength $pairs] - $fixed}]
    foreach pair [lrange [lsort -real -decreasing -index 4 $pairs] 0 [expr {$extra - 1}]] {
        lassign $pair row column
        lset slots $row $column s
        lset slots [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] s
    }
    set sy 0.0
    set sx 0.0
    foreach pair $pairs {
        lassign $pair row column dy dx
        if {[lindex $slots $row $column] eq "s"} continue
        set sign [expr {$sy * $dy + $sx * $dx > 0 ? -1 : 1}]
        lset slots $row $column [expr {$sign > 0 ? "p" : "n"}]
        lset slots [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] \
            [expr {$sign > 0 ? "n" : "p"}]
        set sy [expr {$sy + $sign * $dy}]
        set sx [expr {$sx + $sign * $dx}]
    }
    return $slots
}

# ROTATION
proc image {x1 y1 x2 y2} {
    global centre
    lassign $centre cx cy
    return [list [expr {2 * $cx - $x2}] [expr {2 * $cy - $y2}] \
        [expr {2 * $cx - $x1}] [expr {2 * $cy - $y1}]]
}

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer {*}[image $x1 $y1 $x2 $y2]
}

# MIM UNIT
# The generator draws the plate with its bottom-plate via on the east side;
# a turned unit has it on the west. Offsets are from the lower-left corner.
# Magic cannot stack via4 on the MIM contact, so the contact leaves a strip of
# the plate free on the west, where metal4 and the via4 to metal5 go.
proc mim {name x y turned} {
    global unit contact_free
    set coverage [expr {round(100.0 * (1.0 - $contact_free / ($unit - 0.4)))}]
    set extent [device $name $x $y sky130_fd_pr__cap_mim_m3_1 w $unit l $unit ccov -$coverage]
    if {$turned} {
        select cell $name
        rotate 180
        select clear
    }
    return $extent
}

proc top_via {x y width turned} {
    global unit contact_free
    set edge [expr {$turned ? $x + $width - 0.395 : $x + 0.395}]
    set inner [expr {$turned ? $edge - $contact_free - 0.2 : $edge + $contact_free + 0.2}]
    set cx [expr {$turned ? $edge - 0.645 : $edge + 0.645}]
    set cy [expr {$y + 0.2 + $unit / 2.0 + 1.6}]
    both metal4 [expr {min($edge, $inner)}] [expr {$y + 0.395}] [expr {max($edge, $inner)}] \
        [expr {$y + $unit + 0.005}]
    both via4 [expr {$cx - 0.59}] [expr {$cy - 0.59}] [expr {$cx + 0.59}] [expr {$cy + 0.59}]
}

# tie the top plate of a dummy or spare to its own bottom plate
proc short_unit {x y width turned} {
    global unit
    set middle [expr {$y + 0.2 + $unit / 2.0}]
    if {$turned} {
        rect metal4 [expr {$x + 0.4}] [expr {$middle - 0.5}] \
            [expr {$x + $width - $unit + 0.1}] [expr {$middle + 0.5}]
    } else {
        rect metal4 [expr {$x + $unit - 0.1}] [expr {$middle - 0.5}] \
            [expr {$x + $width - 0.4}] [expr {$middle + 0.5}]
    }
}

# SWITCH
# Two-finger nfet at L=0.15: sources outside, drain in the middle, one gate
# contact at each end, so the device looks the same turned through 180
# degrees. Offsets are from the device centre.
proc bottom_switch {name cx cy width} {
    global switch_length
    set finger [expr {$width / 2.0}]
    set extent [device $name 0 0 sky130_fd_pr__nfet_01v8 w $finger l $switch_length \
        nf 2 guard 1 full_metal 1]
    lassign $extent x1 y1 x2 y2
    select cell $name
    move [grid [expr {$cx - ($x1 + $x2) / 2.0}]]um [grid [expr {$cy - ($y1 + $y2) / 2.0}]]um
    select clear
}

proc switch_wiring {cx cy width} {
    set h [expr {$width / 4.0}]

    # sources to the guard ring, ring to metal1 on the east
    both locali [expr {$cx - 1.135}] [expr {$cy - 0.3}] [expr {$cx - 0.395}] [expr {$cy + 0.3}]
    both locali [expr {$cx + 0.395}] [expr {$cy - 0.3}] [expr {$cx + 1.135}] [expr {$cy + 0.3}]
    both metal1 [expr {$cx + 0.9}] [expr {$cy - $h + 0.24}] [expr {$cx + 1.3}] [expr {$cy + $h - 0.24}]
    both viali [expr {$cx + 0.965}] [expr {$cy - $h + 0.3}] [expr {$cx + 1.135}] [expr {$cy + $h - 0.3}]

    # gate contacts around the west side
    set top [expr {$cy + $h}]
    set bottom [expr {$cy - $h}]
    both metal1 [expr {$cx + 0.095}] [expr {$top + 0.16}] [expr {$cx + 0.385}] [expr {$top + 0.9}]
    both metal1 [expr {$cx - 1.7}] [expr {$top + 0.6}] [expr {$cx + 0.385}] [expr {$top + 0.9}]
    both metal1 [expr {$cx - 0.385}] [expr {$bottom - 0.9}] [expr {$cx - 0.095}] [expr {$bottom - 0.16}]
    both metal1 [expr {$cx - 1.7}] [expr {$bottom - 0.9}] [expr {$cx - 0.095}] [expr {$bottom - 0.6}]

    # drain up to metal4: via1 and via3 on the lower half, via2 on the upper
    set reach [expr {$h - 0.5}]
    both metal1 [expr {$cx - 0.175}] [expr {$cy - $reach}] [expr {$cx + 0.175}] [expr {$cy + $reach}]
    both metal2 [expr {$cx - 0.2}] [expr {$cy - $reach}] [expr {$cx + 0.2}] [expr {$cy + $reach}]
    both metal3 [expr {$cx - 0.25}] [expr {$cy - $reach}] [expr {$cx + 0.25}] [expr {$cy + $reach}]
    both via1 [expr {$cx - 0.13}] [expr {$cy - $reach + 0.1}] [expr {$cx + 0.13}] [expr {$cy - 0.2}]
    both via2 [expr {$cx - 0.14}] [expr {$cy + 0.2}] [expr {$cx + 0.14}] [expr {$cy + $reach - 0.1}]
    both via3 [expr {$cx - 0.16}] [expr {$cy - 0.6}] [expr {$cx + 0.16}] [expr {$cy - 0.2}]
}

# BANK
# West to east: the plus switch, its metal4 collector, the dummy column, the
# active columns, and the turned copies. Top plates run on metal5 strips, plus
# above the row centre to the west bus, minus below it to the east bus.
# Switched rows leave on metal4 through the gap beside them.
proc bank {cell fixed switched columns switch_width top_p top_n bottom_p bottom_n} {
    global shape centre plate_space
    new_cell $cell
    lassign [bank_plan $fixed $switched $columns] kinds slots
    set extent [mim xprobe 0 0 0]
    select cell xprobe
    delete
    set rows [llength $kinds]
    set pitch [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set plate [expr {[lindex $extent 3] - [lindex $extent 1]}]
    set row_pitch [expr {$plate + $plate_space}]
    set west [expr {-$pitch - $plate_space}]
    array set shape [list kinds $kinds slots $slots rows $rows columns $columns \
        pitch $pitch plate $plate row_pitch $row_pitch west $west \
        east [expr {$columns * $pitch + $plate_space}] \
        collector [list [expr {$west - 1.5}] [expr {$west - 0.5}]] \
        sx [expr {$west - 3.5}] sy [expr {($rows / 2) * $row_pitch - 0.6}]]
    set centre [list [expr {$columns * $pitch / 2.0}] \
        [expr {(($rows - 1) * $row_pitch + $plate) / 2.0}]]
    bank_units
    bank_top_plates $top_p $top_n
    bank_bottom_plates $bottom_p $bottom_n
    bank_switches $switch_width
    save $cell
}

# units, dummy ring included
proc bank_units {} {
    global shape
    foreach key {kinds slots rows columns pitch plate row_pitch west east} {set $key $shape($key)}
    for {set row -1} {$row <= $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        set previous 0
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {$column < 0 ? $west : ($column == $columns ? $east : $column * $pitch)}]
            set turned [expr {2 * $column > $columns - 1 || \
                (2 * $column == $columns - 1 && 2 * $row > $rows - 1)}]
            set side s
            if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
                set side [lindex $slots $row $column]
            }
            mim x${row}_$column $x $y $turned
            if {$side eq "s"} {
                short_unit $x $y $pitch $turned
            } elseif {$side eq "p"} {
                top_via $x $y $pitch $turned
            }
            # the bottom-plate vias of a unit and its turned neighbour face each other
            if {$turned && !$previous && $column > 0 && $column < $columns} {
                rect metal4 [expr {$x - 0.5}] [expr {$y + 0.06}] [expr {$x + 0.5}] [expr {$y + $plate - 0.06}]
            }
            set previous $turned
        }

        # fixed rows and the dummy ring share one vss plate
        if {$row < 0 || $row == $rows || [lindex $kinds $row] eq "f"} {
            rect metal3 [expr {$west + $pitch}] $y 0 [expr {$y + $plate}]
            rect metal3 [expr {$columns * $pitch}] $y $east [expr {$y + $plate}]
        }
        if {$row < $rows} {
            rect metal3 $west [expr {$y + $plate}] [expr {$west + $pitch}] [expr {$y + $row_pitch}]
            rect metal3 $east [expr {$y + $plate}] [expr {$east + $pitch}] [expr {$y + $row_pitch}]
        }
    }
}

proc bank_top_plates {top_p top_n} {
    global shape
    foreach key {slots rows columns pitch plate row_pitch west} {set $key $shape($key)}
    set bus [list [expr {$west + 1.0}] [expr {$plate / 2.0 - 2.4}] [expr {$west + 5.0}] \
        [expr {($rows - 1) * $row_pitch + $plate / 2.0 + 2.4}]]
    for {set row 0} {$row < $rows} {incr row} {
        if {[lsearch [lindex $slots $row] p] < 0} continue
        set middle [expr {$row * $row_pitch + $plate / 2.0}]
        both metal5 [lindex $bus 0] [expr {$middle + 0.8}] [expr {$columns * $pitch}] [expr {$middle + 2.4}]
    }
    pin $top_p metal5 {*}$bus
    pin $top_n metal5 {*}[image {*}$bus]
}

# switched plus rows: metal4 from the first bottom-plate via through the gap
# above the row to the collector
proc bank_bottom_plates {bottom_p bottom_n} {
    global shape
    foreach key {kinds rows pitch plate row_pitch collector sy} {set $key $shape($key)}
    lassign $collector x1 x2
    set reach [list [expr {$sy - 0.7}] [expr {$sy - 0.1}]]
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex $kinds $row] ne "p"} continue
        set y [expr {$row * $row_pitch}]
        set gap [expr {$y + ($plate + $row_pitch) / 2.0 - 0.36}]
        both metal4 [expr {$pitch - 0.5}] [expr {$y + 0.06}] [expr {$pitch - 0.02}] [expr {$gap + 0.72}]
        both metal4 $x1 $gap [expr {$pitch - 0.02}] [expr {$gap + 0.72}]
        lappend reach $gap [expr {$gap + 0.72}]
    }
    set low [tcl::mathfunc::min {*}$reach]
    set high [tcl::mathfunc::max {*}$reach]
    both metal4 $x1 $low $x2 $high
    tag $bottom_p metal4 $x1 $low $x2 $high
    tag $bottom_n metal4 {*}[image $x1 $low $x2 $high]
}

proc bank_switches {switch_width} {
    global shape
    foreach key {row_pitch plate west collector sx sy} {set $key $shape($key)}
    bottom_switch xsp $sx $sy $switch_width
    bottom_switch xsn {*}[lrange [image $sx $sy $sx $sy] 0 1] $switch_width
    switch_wiring $sx $sy $switch_width
    both metal4 [expr {$sx - 0.25}] [expr {$sy - 0.7}] [lindex $collector 1] [expr {$sy - 0.1}]

    # vss through the gap beside the switch to the dummy column
    both metal2 [expr {$sx + 0.9}] [expr {$sy - 0.2}] [expr {$west + 3.4}] [expr {$sy + 0.2}]
    both via1 [expr {$sx + 0.97}] [expr {$sy - 0.13}] [expr {$sx + 1.23}] [expr {$sy + 0.13}]
    both via2 [expr {$west + 3.0}] [expr {$sy - 0.14}] [expr {$west + 3.28}] [expr {$sy + 0.14}]
    set h [expr {$switch_width / 4.0}]
    pin vss metal1 [expr {$sx + 0.9}] [expr {$sy - $h + 0.24}] [expr {$sx + 1.3}] [expr {$sy + $h - 0.24}]

    # csw: metal2 under both dummy rows joins the two gate loops
    set under [expr {-$row_pitch + $plate / 2.0}]
    set over [lindex [image 0 $under 0 $under] 1]
    set far [lindex [image [expr {$sx - 1.4}] 0 [expr {$sx - 1.4}] 0] 0]
    both metal1 [expr {$sx - 1.7}] [expr {$under - 0.2}] [expr {$sx - 1.4}] [expr {$over + 0.2}]
    both metal2 [expr {$sx - 1.7}] [expr {$under - 0.2}] [expr {$far + 0.3}] [expr {$under + 0.2}]
    both via1 [expr {$sx - 1.68}] [expr {$under - 0.13}] [expr {$sx - 1.42}] [expr {$under + 0.13}]
    both via1 [expr {$sx - 1.68}] [expr {$over - 0.13}] [expr {$sx - 1.42}] [expr {$over + 0.13}]
    pin csw metal1 [expr {$sx - 1.7}] [expr {$sy - 1.0}] [expr {$sx - 1.4}] [expr {$sy + 1.0}]
}

# TRIODE PAIR
# Both triode devices share one p-well in deep n-well, with the ring and the
# body tied to mid. The rings overlap, so the pitch equals the fixed box width.
proc triode_pair {} {
    global triode_width triode_length
    new_cell rapgmc_triode
    set params [list w $triode_width l $triode_length nf 1 guard 1 full_metal 1]
    set left [device xm5 0 0 sky130_fd_pr__nfet_01v8_lvt {*}$params]
    lassign $left x1 y1 x2 y2
    # the drawn p-well is 0.265 um beyond the fixed box on every side
    set pitch [expr {$x2 - $x1 - 0.53}]
    device xm6 $pitch 0 sky130_fd_pr__nfet_01v8_lvt {*}$params
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set gate [expr {$triode_length / 2.0}]
    set half [expr {$triode_width / 2.0}]

    # drains
    pin sp metal1 [expr {$cx - $gate - 0.236}] [expr {$cy - 1.0}] \
        [expr {$cx - $gate - 0.054}] [expr {$cy + 1.0}]
    pin sn metal1 [expr {$cx + $pitch + $gate + 0.054}] [expr {$cy - 1.0}] \
        [expr {$cx + $pitch + $gate + 0.236}] [expr {$cy + 1.0}]

    # mid: inner diffusions and the shared ring
    rect locali [expr {$cx + $gate + 0.06}] [expr {$cy - 0.3}] \
        [expr {$cx + $pitch - $gate - 0.06}] [expr {$cy + 0.3}]
    pin mid metal1 [expr {$cx + $gate + 0.054}] [expr {$cy - 1.0}] \
        [expr {$cx + $gate + 0.236}] [expr {$cy + 1.0}]

    # gates: join the upper contact pads
    set gy [expr {$cy + $half + 0.16}]
    pin vtune metal1 [expr {$cx - $gate + 0.02}] $gy \
        [expr {$cx + $pitch + $gate - 0.02}] [expr {$gy + 0.23}]

    # deep n-well: its n-well ring must clear the p-well by 1.03 um inside
    set margin 1.1
    box values [grid [expr {$x1 - $margin}]]um [grid [expr {$y1 - $margin}]]um \
        [grid [expr {$x2 + $pitch + $margin}]]um [grid [expr {$y2 + $margin}]]um
    set well [box values]
    sky130::deep_nwell_draw
    set wx1 [expr {[magic::i2u [lindex $well 0]] - 0.03}]
    set wy2 [expr {[magic::i2u [lindex $well 3]] + 0.03}]
    pin vdd metal1 [expr {$wx1 + 1.0}] [expr {$wy2 - 0.115}] \
        [expr {$wx1 + 4.0}] [expr {$wy2 + 0.115}]
    rect viali [expr {$wx1 + 1.2}] [expr {$wy2 - 0.085}] \
        [expr {$wx1 + 3.8}] [expr {$wy2 + 0.085}]
    save rapgmc_triode
}

# BUILD
# run from the project root; cells go to build/layout
if {[catch {
    file mkdir build/layout
    cd build/layout
    bank rapgmc_c1 $c1_fixed $c1_switched $c1_columns $c1_switch_width n1p n1n b1p b1n
    bank rapgmc_c2 $c2_fixed $c2_switched $c2_columns $c2_switch_width outp outn b2p b2n
    triode_pair
    cellname delete (UNNAMED)
    writeall force
} problem]} {
    puts stderr "layout build failed: $problem"
    exit 1
}
quit -noprompt
