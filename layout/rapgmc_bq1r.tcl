# BANK SIZES
set c1_unit 5.0                 ;# MIM unit side, um
set c1_fixed 21                 ;# units a side
set c1_switched 34
set c1_columns 22
set c1_switch_width 20.0        ;# total, two fingers
set c2_unit 4.5
set c2_fixed 4
set c2_switched 14
set c2_columns 12
set c2_switch_width 8.0
set switch_length 0.15
set plate_space 1.2             ;# between plates of different nets (capm.2b, capm.11)
set contact_cover 20            ;# percent of the plate width under the MIM contact, east side

# TRANSCONDUCTOR SIZES
# length, finger width and fingers of each drawn device, um; a pair, tail or
# load half is half of its schematic device, and the row's dummies take its
# length and finger width
array set size {
    pair            {0.5 7.5 2}
    tail            {4.0 15.0 2}
    load            {4.0 21.0 2}
    cascode         {0.5 8.0 5}
    fast_load       {2.0 4.0 1}
    slow_load       {2.0 4.0 2}
    mirror          {2.0 4.0 2}
    mirror_cascode  {0.5 4.0 2}
    dummy_diode     {2.0 4.0 2}
    sense           {1.0 4.0 1}
    sense_tail      {4.0 6.0 2}
    bias_diode      {2.6 1.0 1}
    bias_sink       {4.0 3.0 1}
}
set triode_width 7.0
set triode_length 2.0
set lag_segments 60
set lag_segment 25.0            ;# series segments of the lag resistor, um each
set gate_resistor 5.0
set resistor_width 0.35
set gm_width 52.0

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
# Magic cannot stack via4 on the MIM contact, so the contact covers only an
# east strip of the plate, and a metal4 bridge runs from it to the via4 in the
# west. Metal4 over the plate extracts as capacitance to the bottom plate, so
# the contact and the bridge are kept narrow.
proc mim {name x y turned} {
    global unit contact_cover
    set extent [device $name $x $y sky130_fd_pr__cap_mim_m3_1 w $unit l $unit ccov -$contact_cover]
    if {$turned} {
        select cell $name
        rotate 180
        select clear
    }
    return $extent
}

proc top_via {x y width turned side} {
    global unit contact_cover
    set contact [expr {0.4 + ($unit - 0.4) * (1.0 - $contact_cover / 100.0) + 0.3}]
    set west [expr {$turned ? $x + $width - 1.04 : $x + 1.04}]
    set east [expr {$turned ? $x + $width - $contact : $x + $contact}]
    set cy [expr {$y + 0.2 + $unit / 2.0 + 1.6 * $side}]
    both metal4 [expr {$west - 0.71}] [expr {$cy - 0.71}] [expr {$west + 0.71}] [expr {$cy + 0.71}]
    both metal4 [expr {min($west, $east)}] [expr {$cy - 0.3}] [expr {max($west, $east)}] [expr {$cy + 0.3}]
    both via4 [expr {$west - 0.59}] [expr {$cy - 0.59}] [expr {$west + 0.59}] [expr {$cy + 0.59}]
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
# to the west bus and minus to the east bus.
# Switched rows leave on metal4 through the gap beside them.
proc bank {cell side fixed switched columns switch_width top_p top_n bottom_p bottom_n} {
    global shape centre plate_space unit
    set unit $side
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
    bank_reach $cell
    save $cell
}

# points where the level above joins a bank: the top-plate pins, the csw
# strip over the north dummy row, and the bottom-plate via of the dummy unit
# at the north-west corner of the active columns
proc bank_reach {cell} {
    global shape reach_bank
    foreach key {rows columns pitch plate row_pitch west sx} {set $key $shape($key)}
    set north [expr {$rows * $row_pitch}]
    set over [expr {$north + $plate / 2.0}]
    set pin [list [expr {$west + 1.0}] [expr {$plate / 2.0 - 2.4}] [expr {$west + 5.0}] \
        [expr {($rows - 1) * $row_pitch + $plate / 2.0 + 2.4}]]
    set reach_bank($cell) [list \
        plus [list [expr {$west + 3.0}] [lindex $pin 3]] \
        minus [list [expr {[lindex [image {*}$pin] 0] + 2.0}] [lindex [image {*}$pin] 3]] \
        csw [list [expr {$sx - 1.7}] $over] \
        vss [list [expr {$pitch - 0.26}] [expr {$north + $plate}]]]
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
                top_via $x $y $pitch $turned [strip_side $row $rows]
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

# The plus strip of a row lies north or south of its centre as strip_side
# says, and the turned copy puts the minus strip on the other side. Sides
# alternate from the outer rows inward, so strips that face each other across
# a row gap carry the same net wherever the symmetry allows.
proc strip_side {row rows} {
    return [expr {min($row, $rows - 1 - $row) % 2 ? -1 : 1}]
}

proc bank_top_plates {top_p top_n} {
    global shape
    foreach key {slots rows columns pitch plate row_pitch west} {set $key $shape($key)}
    set bus [list [expr {$west + 1.0}] [expr {$plate / 2.0 - 2.4}] [expr {$west + 5.0}] \
        [expr {($rows - 1) * $row_pitch + $plate / 2.0 + 2.4}]]
    for {set row 0} {$row < $rows} {incr row} {
        if {[lsearch [lindex $slots $row] p] < 0} continue
        set middle [expr {$row * $row_pitch + $plate / 2.0}]
        set near [expr {$middle + 0.8 * [strip_side $row $rows]}]
        set far [expr {$middle + 2.4 * [strip_side $row $rows]}]
        both metal5 [lindex $bus 0] [expr {min($near, $far)}] [expr {$columns * $pitch}] [expr {max($near, $far)}]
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
    global triode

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

    # via points for the parent: drains, gate bar and ring, and the outline
    array set triode [list \
        sp [list [expr {$cx - $gate - 0.145}] $cy] \
        sn [list [expr {$cx + $pitch + $gate + 0.145}] $cy] \
        vtune [list [expr {$cx + $pitch / 2.0}] [expr {$gy + 0.19}]] \
        vdd [list [expr {$wx1 + 3.6}] $wy2] \
        outline [list [expr {$wx1 - 0.4}] [expr {$y1 - $margin - 0.43}] \
            [expr {$x2 + $pitch + $margin + 0.43}] [expr {$wy2 + 0.4}]]]
    save rapgmc_triode
}

# TRANSCONDUCTOR
# Devices stand in rows with their gates contacted on the north side only, so
# every source and drain strip drops south on metal1 to a metal2 track in the
# channel below its row, and every gate rises to a track in the channel above.
# Metal3 lanes join the channels; the lanes of the ports run down over the lag
# resistor, where the level above crosses them with metal4 buses.

# metal2 pads are as tall as a track, so pads on a track leave no notch
proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 pad up to metal3, the via2 half a micron north or south of the via1
proc riser {x y {direction north}} {
    set step [expr {$direction eq "north" ? 0.5 : -0.5}]
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {min($y, $y + $step) - 0.2}] [expr {$x + 0.2}] \
        [expr {max($y, $y + $step) + 0.2}]
    via2 $x [expr {$y + $step}]
    return [expr {$y + $step}]
}

# tap ring of width 0.41 with its contacts, local interconnect and metal1
proc ring {diff contact x1 y1 x2 y2} {
    set w 0.41
    set sides [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect locali [expr {$a + 0.03}] [expr {$b + 0.03}] [expr {$c - 0.03}] [expr {$d - 0.03}]
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect viali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect metal1 $a $b $c $d
    }
}

# tap strip across a channel, joined to the ring by its diffusion and local
# interconnect; it has no metal1, so the channel's metal1 risers cross it
proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    rect locali $x1 [expr {$y + 0.03}] $x2 [expr {$y + 0.38}]
    rect $contact [expr {$x1 + 0.5}] [expr {$y + 0.12}] [expr {$x2 - 0.5}] [expr {$y + 0.29}]
}

# MOSFET
# x y is the lower-left corner of the diffusion. With the gate contacted on
# one side only, the generator's fixed box lies 0.13 um below the diffusion of
# an nfet, and 0.18 um west of and 0.31 um below that of a pfet.
proc mos {name kind length finger fingers x y} {
    set type [dict get {n nfet_01v8 p pfet_01v8 pl pfet_01v8_lvt} $kind]
    set well [expr {$kind ne "n"}]
    set dx [expr {$well ? 0.18 : 0.0}]
    set dy [expr {$well ? 0.31 : 0.13}]
    device $name [expr {$x - $dx}] [expr {$y - $dy}] sky130_fd_pr__$type \
        w $finger l $length nf $fingers m 1 guard 0 full_metal 1 topc 1 botc 0
}

proc device_width {length fingers} {
    return [expr {$fingers * ($length + 0.29) + 0.29}]
}

# A row entry: name, kind, size, the nets of the west strip and of the one
# after it, which then alternate, the gate net, and the fingers of a dummy. A
# gate that carries the net of its west strip is tied to it in place (dummies
# and diodes). Returns the east end of the row and the top of its tallest gate.
proc place_row {entries y {x0 ""} {gap 0.5}} {
    global gm_width placed size
    set total [expr {-$gap}]
    set rows {}
    foreach entry $entries {
        lassign $entry name kind key pair gate dummy
        lassign $size($key) length finger fingers
        if {$dummy ne ""} {set fingers $dummy}
        set nets {}
        for {set i 0} {$i <= $fingers} {incr i} {lappend nets [lindex $pair [expr {$i % 2}]]}
        lappend rows [list $name $kind $length $finger $fingers $nets $gate]
        set total [expr {$total + [device_width $length $fingers] + $gap}]
    }
    set x [expr {$x0 eq "" ? ($gm_width - $total) / 2.0 : $x0}]
    set top $y
    foreach row $rows {
        lassign $row name kind length finger fingers nets gate
        mos $name $kind $length $finger $fingers $x $y
        lappend placed [list $name $x $y $length $finger $fingers $nets $gate]
        set x [expr {$x + [device_width $length $fingers] + $gap}]
        set top [expr {max($top, $y + $finger + 0.44)}]
    }
    return [list $x $top]
}

# CHANNELS
proc channel {name y nets} {
    global track channel_top
    set t [expr {$y + 0.55}]
    foreach net $nets {
        set track($name,$net) $t
        set t [expr {$t + 0.8}]
    }
    set channel_top($name) [expr {$t - 0.8 + 0.55}]
    return $channel_top($name)
}

# the tap strip of a channel lies under its top track, clear of the next row
proc strip_y {name} {
    global channel_top
    return [expr {$channel_top($name) - 0.8}]
}

proc track_y {name net} {
    global track
    if {![info exists track($name,$net)]} {error "no $net track in channel $name"}
    return $track($name,$net)
}

# a via1 onto a track, kept for the track's extent
proc land {name net x} {
    global reach
    via1 $x [track_y $name $net]
    lappend reach($name,$net) $x
}

# a metal3 lane with a via2 onto each named track; extra holds further lane ends
proc lane {net x channels {extra {}}} {
    global reach
    set ys $extra
    foreach name $channels {
        set y [track_y $name $net]
        via2 $x $y
        lappend reach($name,$net) $x
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {$x + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
}

# strips down to the channel below, gates up to the channel above
proc hook_rows {below above} {
    global placed
    foreach entry $placed {
        lassign $entry name x y length finger fingers nets gate
        set pitch [expr {$length + 0.29}]
        set index 0
        foreach net $nets {
            set sx [expr {$x + 0.145 + $index * $pitch}]
            set ty [track_y $below $net]
            rect metal1 [expr {$sx - 0.115}] [expr {$ty - 0.19}] [expr {$sx + 0.115}] [expr {$y + 0.2}]
            land $below $net $sx
            incr index
        }
        set bar [list [expr {$x + 0.31}] [expr {$y + $finger + 0.16}] \
            [expr {$x + $fingers * $pitch - 0.02}] [expr {$y + $finger + 0.44}]]
        rect metal1 {*}$bar
        if {$gate eq [lindex $nets 0]} {
            rect metal1 [expr {$x + 0.03}] [expr {$y + $finger - 0.2}] \
                [expr {$x + 0.31 + 0.2}] [lindex $bar 3]
        } else {
            set gx [expr {([lindex $bar 0] + [lindex $bar 2]) / 2.0}]
            set ty [track_y $above $gate]
            rect metal1 [expr {$gx - 0.16}] [lindex $bar 1] [expr {$gx + 0.16}] [expr {$ty + 0.19}]
            land $above $gate $gx
        }
    }
    set placed {}
}

# every track from its westmost to its eastmost via; supplies reach the ring
proc draw_tracks {supplies ring west_only} {
    global track reach
    lassign $ring west east
    foreach key [array names track] {
        lassign [split $key ,] name net
        set y $track($key)
        set xs {}
        if {[info exists reach($key)]} {set xs $reach($key)}
        if {[lsearch $supplies $net] >= 0} {
            via1 $west $y
            lappend xs $west
            if {[lsearch $west_only $key] < 0} {
                via1 $east $y
                lappend xs $east
            }
        }
        if {[llength $xs] == 0} {error "track $net in channel $name reaches nothing"}
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }
}

# lag resistor: segments joined south and north by turns, both ends north;
# LVS merges the series segments into the schematic's one resistor
proc lag_resistor {x y} {
    global lag_segments lag_segment resistor_width
    set pitch 0.83                  ;# the generator's segment pitch
    device xr1 $x $y sky130_fd_pr__res_high_po_0p35 w $resistor_width l $lag_segment \
        nx $lag_segments guard 0
    set height [expr {$lag_segment + 4.16}]
    for {set i 0} {$i < $lag_segments - 1} {incr i} {
        set left [expr {$x + 0.175 + $i * $pitch - 0.125}]
        set right [expr {$left + $pitch + 0.25}]
        if {$i % 2} {
            rect metal1 $left [expr {$y + $height - 2.135}] $right [expr {$y + $height - 0.03}]
        } else {
            rect metal1 $left [expr {$y + 0.03}] $right [expr {$y + 2.135}]
        }
    }
    set top [expr {$y + $height - 1.5}]
    return [list [expr {$x + 0.175}] [expr {$x + 0.175 + ($lag_segments - 1) * $pitch}] $top]
}

# gate resistor: returns the x and the via heights of its south and north ends
proc gate_resistor {name x y} {
    global gate_resistor resistor_width
    device $name $x $y sky130_fd_pr__res_high_po_0p35 w $resistor_width l $gate_resistor guard 0
    set height [expr {$gate_resistor + 4.16}]
    return [list [expr {$x + 0.175}] [expr {$y + 0.6}] [expr {$y + $height - 1.0}]]
}

proc gm_cell {} {
    global gm_width placed track reach triode lanes
    new_cell rapgmc_gm
    array set lanes {vss 6.0 outn 8.0 sp 10.0 vbn 12.0 vcm 14.0 dump 22.0 vcas 24.0
        cn 26.0 cp 28.0 vbp 30.0 sn 32.0 outp 34.0}
    set placed {}
    array unset track
    array unset reach
    set west 0.205
    set east [expr {$gm_width - 0.205}]

    # LAG RESISTOR
    lassign [lag_resistor [expr {($gm_width - ($::lag_segments - 1) * 0.83 - $::resistor_width) / 2.0}] 1.2] \
        slow_x fast_x lag_top
    set y [expr {1.2 + $::lag_segment + 4.16 + 0.3}]

    # TAILS
    set y [channel b_sd $y {vss sp sn}]
    lassign [place_row {
        {xdb1 n tail {vss vss} vss 1}
        {xm3a n tail {vss sp} vbn}
        {xm4a n tail {vss sn} vbn}
        {xm4b n tail {vss sn} vbn}
        {xm3b n tail {vss sp} vbn}
        {xdb2 n tail {vss vss} vss 1}
    } $y] end top
    set y [channel c_sd [expr {$top + 0.3}] {vbn vss sp sn outn outp}]
    hook_rows b_sd c_sd

    # INPUT PAIR, GATE RESISTORS AND TRIODE PAIR
    set row_c $y
    set pair_x 5.0
    lassign [gate_resistor xr2 [expr {$pair_x - 1.35}] [expr {$row_c + 0.2}]] r2_x r2_south r2_north
    lassign [place_row {
        {xdc1 n pair {vss vss} vss 1}
        {xm1a n pair {sp outn} gp}
        {xm2a n pair {sn outp} gn}
        {xm2b n pair {sn outp} gn}
        {xm1b n pair {sp outn} gp}
        {xdc2 n pair {vss vss} vss 1}
    } $row_c $pair_x] pair_end top
    lassign [gate_resistor xr3 [expr {$pair_end + 0.5}] [expr {$row_c + 0.2}]] r3_x r3_south r3_north

    # the triode pair sits east, its ring over the channel below
    set tx [expr {$gm_width - 0.6 - [lindex $triode(outline) 2]}]
    set ty [expr {$row_c - 1.0 - [lindex $triode(outline) 1]}]
    box values 0 0 0 0
    getcell rapgmc_triode child 0 0 parent ${tx}um ${ty}um
    identify xtriode
    lassign $triode(sp) x y
    set sp_top [riser [expr {$tx + $x}] [expr {$ty + $y}]]
    set sp_mini [expr {$tx + $x}]
    lassign $triode(sn) x y
    set sn_top [riser [expr {$tx + $x}] [expr {$ty + $y}]]
    set sn_mini [expr {$tx + $x}]
    lassign $triode(vtune) x y
    set vtune_x [expr {$tx + $x}]
    set vtune_top [riser $vtune_x [expr {$ty + $y}] south]
    lassign $triode(vdd) x y
    set vdd_x [expr {$tx + $x}]
    set vdd_top [riser $vdd_x [expr {$ty + $y}] south]
    set top [expr {max($r2_north + 1.0, $top)}]
    set y [channel c2_sd [expr {$top + 0.3}] {gp gn vss tb ta dump cmfb vcas}]
    hook_rows c_sd c2_sd
    land c2_sd gp $r2_x
    land c2_sd gn $r3_x
    foreach rx [list $r2_x $r3_x] net {gp gn} {
        rect metal1 [expr {$rx - 0.16}] [expr {$r2_north - 0.3}] [expr {$rx + 0.16}] \
            [expr {[track_y c2_sd $net] + 0.19}]
    }
    set inp_top [riser $r2_x $r2_south]
    set inn_top [riser $r3_x $r3_south]

    # SENSE PAIRS, THEIR TAILS AND THE CASCODE BIAS SINK
    lassign [place_row {
        {xm23 n bias_sink {vss vcas} vbn}
        {xm21 n sense_tail {vss tb} vbn}
        {xm18 n sense {dump tb} outn}
        {xm19 n sense {tb cmfb} vcm}
        {xm17 n sense {cmfb ta} vcm}
        {xm16 n sense {ta dump} outp}
        {xm20 n sense_tail {vss ta} vbn}
    } $y 2.0] end top
    set y [channel c2_g [expr {$top + 0.3}] {vbn outn vcm outp}]
    hook_rows c2_sd c2_g
    set n_top [expr {$y + 0.3 + 0.41}]
    ring psubdiff psubdiffcont 0 0 $gm_width $n_top

    # latch-up: no diffusion more than 15 um from a tap
    tap_strip psubdiff psubdiffcont 0.2 [expr {$gm_width - 0.2}] [strip_y b_sd]
    tap_strip psubdiff psubdiffcont 0.2 [expr {$tx + [lindex $triode(outline) 0] - 1.0}] [strip_y c_sd]
    tap_strip psubdiff psubdiffcont 0.2 [expr {$tx + [lindex $triode(outline) 0] - 1.0}] [strip_y c2_sd]

    # P REGION
    set p_bottom [expr {$n_top + 1.2}]
    set y [channel d_sd [expr {$p_bottom + 0.41 + 0.2}] {vdd cn cp cd dump vcas outn outp cmfb}]
    lassign [place_row {
        {xm24 pl slow_load {vdd cn} cmfb_slow}
        {xm9 pl fast_load {vdd cn} cmfb}
        {xm11 pl cascode {cn outn} vcas}
        {xm15 pl dummy_diode {dump vdd} dump}
        {xm13 pl mirror {vdd cd} cmfb}
        {xm14 pl mirror_cascode {cd cmfb} vcas}
        {xm22 pl bias_diode {vcas vdd} vcas}
        {xm12 pl cascode {outp cp} vcas}
        {xm10 pl fast_load {cp vdd} cmfb}
        {xm25 pl slow_load {vdd cp} cmfb_slow}
    } $y] end top
    set y [channel e_sd [expr {$top + 0.3}] {cmfb_slow cmfb vcas vdd cn cp}]
    hook_rows d_sd e_sd

    # FIXED LOADS
    lassign [place_row {
        {xde1 p load {vdd vdd} vdd 1}
        {xm7a p load {vdd cn} vbp}
        {xm8a p load {vdd cp} vbp}
        {xm8b p load {vdd cp} vbp}
        {xm7b p load {vdd cn} vbp}
        {xde2 p load {vdd vdd} vdd 1}
    } $y] end top
    set y [channel e_g [expr {$top + 0.3}] {vbp}]
    hook_rows e_sd e_g
    set p_top [expr {$y + 0.3 + 0.41}]
    ring nsubdiff nsubdiffcont 0 $p_bottom $gm_width $p_top
    tap_strip nsubdiff nsubdiffcont 0.2 [expr {$gm_width - 0.2}] [strip_y e_sd]
    rect nwell -0.18 [expr {$p_bottom - 0.18}] [expr {$gm_width + 0.18}] [expr {$p_top + 0.18}]

    # LANES
    set band {1.5 29.0}
    set vss_top [riser $lanes(vss) 0.205]
    lane vss $lanes(vss) {} [list $vss_top {*}$band]
    lane vdd $vdd_x {d_sd} [list $vdd_top {*}$band]
    lane vtune $vtune_x {} [list $vtune_top {*}$band]
    lane inp $r2_x {} [list $inp_top {*}$band]
    lane inn $r3_x {} [list $inn_top {*}$band]
    lane vbn $lanes(vbn) {c_sd c2_g} $band
    lane vcm $lanes(vcm) {c2_g} $band
    lane vbp $lanes(vbp) {e_g} $band
    lane outn $lanes(outn) {c_sd c2_g d_sd} $band
    lane outp $lanes(outp) {c_sd c2_g d_sd} $band
    lane sp $lanes(sp) {b_sd c_sd}
    lane sn $lanes(sn) {b_sd c_sd}
    lane sp $sp_mini {c_sd} [list $sp_top]
    lane sn $sn_mini {c_sd} [list $sn_top]
    lane cmfb_slow $slow_x {e_sd} [list [riser $slow_x $lag_top]]
    lane cmfb $fast_x {c2_sd d_sd e_sd} [list [riser $fast_x $lag_top]]
    lane dump $lanes(dump) {c2_sd d_sd}
    lane vcas $lanes(vcas) {c2_sd d_sd e_sd}
    lane cn $lanes(cn) {d_sd e_sd}
    lane cp $lanes(cp) {d_sd e_sd}
    array set lanes [list vdd $vdd_x vtune $vtune_x inp $r2_x inn $r3_x]

    # TRACKS
    # the sense row's supply track stops short of the triode pair's risers
    draw_tracks {vss vdd} [list $west $east] [list c2_sd,vss]

    # PORTS
    foreach net {vdd vss vbn vbp vcm vtune inp inn outp outn} {
        pin $net metal3 [expr {$lanes($net) - 0.22}] 2.0 [expr {$lanes($net) + 0.22}] 3.0
    }
    save rapgmc_gm
}

# FIRST BIQUAD WITH THE REPLICA
# The six cells stand in one row, the replica's two between the biquad's, so
# that a gradient along the row moves both alike. Neighbours share their tap
# ring sides, which coincide. Metal4 buses cross the row over the lag
# resistors and land on the cells' port lanes; the banks stand south of the
# row and reach the buses on metal5.

# the filter nodes alternate with quiet lines, which keeps them from coupling
set buses {vss n1p vdd n1n vbn outp vbp outn vcm inp csw inn vtunec v0p vtune v0n v1 v2}
set bus_pitch 1.5
set bank_gap 1.0

proc bus_y {net} {
    global buses bus_pitch row_y
    set index [lsearch $buses $net]
    if {$index < 0} {error "no bus for $net"}
    return [expr {$row_y + 2.2 + $index * $bus_pitch}]
}

# a metal5 riser from a bank up to its bus
proc bank_riser {net x y} {
    set top [expr {[bus_y $net] + 0.8}]
    rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $top
    via4 $x [bus_y $net]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# place a cell with its drawn lower-left corner at x y; returns the offset of its origin
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $name
    select cell $name
    set extent [lmap value [box values] {magic::i2u $value}]
    set dx [grid [expr {$x - [lindex $extent 0]}]]
    set dy [grid [expr {$y - [lindex $extent 1]}]]
    move ${dx}um ${dy}um
    select clear
    return [list $dx $dy $extent]
}

proc biquad {} {
    global gm_width lanes buses row_y reach_bank bank_gap
    new_cell rapgmc_bq1r

    # BANKS
    set x 4.0
    foreach cell {rapgmc_c1 rapgmc_c2} name {xc1 xc2} {
        lassign [place $cell $name $x 0.0] dx dy extent
        set offset($name) [list $dx $dy]
        set x [expr {$x + [lindex $extent 2] - [lindex $extent 0] + 3.0}]
        set height($name) [expr {[lindex $extent 3] - [lindex $extent 1]}]
    }
    set row_y [expr {max($height(xc1), $height(xc2)) + $bank_gap}]

    # TRANSCONDUCTORS
    # each entry renames the ports that differ from the cell's own
    set cells {
        xgm1 vtunec inp inn n1p n1n
        xgmra vtune v1 v2 v0p v0n
        xgm2 vtunec outn outp n1p n1n
        xgm3 vtunec n1p n1n outp outn
        xgmrb vtune v1 v2 v0p v0n
        xgm4 vtunec outn outp outp outn
    }
    set x 0.0
    foreach {name vtune inp inn outp outn} $cells {
        box values 0 0 0 0
        getcell rapgmc_gm child 0 0 parent ${x}um ${row_y}um
        identify $name
        foreach port {vdd vss vbn vbp vcm vtune inp inn outp outn} {
            set net [expr {[info exists $port] ? [set $port] : $port}]
            via3 [expr {$x + $lanes($port)}] [bus_y $net]
            lappend span($net) [expr {$x + $lanes($port)}]
        }
        set x [expr {$x + $gm_width - 0.41}]
    }

    # BANK RISERS
    foreach cell {rapgmc_c1 rapgmc_c2} name {xc1 xc2} plus {n1p outp} minus {n1n outn} {
        lassign $offset($name) dx dy
        array set point $reach_bank($cell)
        lassign $point(plus) px py
        bank_riser $plus [expr {$px + $dx}] [expr {$py + $dy - 0.5}]
        lappend span($plus) [expr {$px + $dx}]
        lassign $point(minus) px py
        bank_riser $minus [expr {$px + $dx}] [expr {$py + $dy - 0.5}]
        lappend span($minus) [expr {$px + $dx}]

        # vss from the dummy unit's bottom-plate via
        lassign $point(vss) px py
        set px [expr {$px + $dx}]
        set py [expr {$py + $dy}]
        rect metal4 [expr {$px - 0.24}] [expr {$py - 0.4}] [expr {$px + 0.24}] [expr {$py + 1.3}]
        via4 $px [expr {$py + 1.3}]
        bank_riser vss $px [expr {$py + 1.3}]
        lappend span(vss) $px

        # csw from the west end of the gate loop's north leg
        lassign $point(csw) px py
        set px [expr {$px + $dx}]
        set py [expr {$py + $dy}]
        set cx [expr {$px - 2.5}]
        rect metal2 [expr {$cx - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.3}] [expr {$py + 0.2}]
        via2 $cx $py
        rect metal3 [expr {$cx - 0.22}] [expr {$py - 0.22}] [expr {$cx + 0.22}] [expr {$py + 1.6}]
        via3 $cx [expr {$py + 1.4}]
        rect metal4 [expr {$cx - 0.22}] [expr {$py + 1.2}] [expr {$cx + 0.22}] [expr {$py + 2.6}]
        via4 $cx [expr {$py + 2.6}]
        bank_riser csw $cx [expr {$py + 2.6}]
        lappend span(csw) $cx
    }

    # BUSES
    # each from its first to its last landing, labelled at its west end
    foreach net $buses {
        set y [bus_y $net]
        set west($net) [expr {[tcl::mathfunc::min {*}$span($net)] - 0.8}]
        set east [expr {[tcl::mathfunc::max {*}$span($net)] + 0.8}]
        rect metal4 $west($net) [expr {$y - 0.3}] $east [expr {$y + 0.3}]
    }

    # PORTS
    # n1p and n1n are labelled for probes but are no ports
    foreach net {vdd vss vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n} {
        set y [bus_y $net]
        pin $net metal4 $west($net) [expr {$y - 0.3}] [expr {$west($net) + 0.6}] [expr {$y + 0.3}]
    }
    foreach net {n1p n1n} {
        set y [bus_y $net]
        tag $net metal4 $west($net) [expr {$y - 0.3}] [expr {$west($net) + 0.6}] [expr {$y + 0.3}]
    }
    save rapgmc_bq1r
}

# BUILD
# run from the project root; cells go to build/layout
if {[catch {
    file mkdir build/layout
    cd build/layout
    bank rapgmc_c1 $c1_unit $c1_fixed $c1_switched $c1_columns $c1_switch_width n1p n1n b1p b1n
    bank rapgmc_c2 $c2_unit $c2_fixed $c2_switched $c2_columns $c2_switch_width outp outn b2p b2n
    triode_pair
    gm_cell
    biquad
    cellname delete (UNNAMED)
    writeall force
} problem]} {
    puts stderr "layout build failed: $problem"
    exit 1
}
quit -noprompt
