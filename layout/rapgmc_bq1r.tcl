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
# Rows hold one bottom-plate net each. Switched rows belong to one side and
# come in mirrored pairs around the middle; with an odd count per side, one
# pair sits in the middle of the fixed block. Fixed rows mix both sides in
# point-symmetric pairs of slots, so the fixed halves share one centroid.
proc bank_rows {fixed switched columns} {
    set side_rows [expr {($switched + $columns - 1) / $columns}]
    set fixed_rows [expr {(2 * $fixed + $columns - 1) / $columns}]
    set outer {}
    for {set pair 0} {$pair < $side_rows / 2} {incr pair} {
        if {$pair % 2} {lappend outer n p} else {lappend outer p n}
    }
    set middle {}
    if {$side_rows % 2} {set middle {p n}}
    set lower [expr {$fixed_rows / 2}]
    return [concat $outer [lrepeat $lower f] $middle \
        [lrepeat [expr {$fixed_rows - $lower}] f] [lreverse $outer]]
}

proc fixed_sides {rows columns fixed} {
    set count [expr {$rows * $columns}]
    set pairs {}
    for {set slot 0} {$slot < $count / 2} {incr slot} {
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        set distance [expr {hypot($row - ($rows - 1) / 2.0, \
            ($column - ($columns - 1) / 2.0) * 1.04)}]
        lappend pairs [list $slot $distance]
    }
    set sides [lrepeat $count s]
    set taken {p 0 n 0}
    set quota [expr {$fixed / 2}]
    set order 0
    foreach pair [lsort -real -index 1 $pairs] {
        set slot [lindex $pair 0]
        set mirror [expr {$count - 1 - $slot}]
        set side [expr {($order % 4 == 0 || $order % 4 == 3) ? "p" : "n"}]
        if {[dict get $taken $side] >= $quota} {
            set side [expr {$side eq "p" ? "n" : "p"}]
        }
        if {[dict get $taken $side] < $quota} {
            lset sides $slot $side
            lset sides $mirror $side
            dict incr taken $side
            incr order
        } elseif {$fixed % 2} {
            # odd count: one pair is split between the sides
            lset sides $slot p
            lset sides $mirror n
            break
        }
    }
    return $sides
}

# one list of slot sides (p, n, or s for a shorted spare) for each row
proc bank_slots {fixed switched columns} {
    set kinds [bank_rows $fixed $switched $columns]
    set fixed_rows [llength [lsearch -all $kinds f]]
    set sides [fixed_sides $fixed_rows $columns $fixed]
    set spares [expr {([llength [lsearch -all $kinds p]] * $columns) - $switched}]
    set middle [expr {([llength $kinds] - 1) / 2.0}]
    set slots {}
    set index 0
    foreach kind $kinds {
        if {$kind eq "f"} {
            lappend slots [lrange $sides $index [expr {$index + $columns - 1}]]
            incr index $columns
        } else {
            lappend slots [lrepeat $columns $kind]
        }
    }
    # spares go to the switched row of each side nearest the middle,
    # alternately at its two ends
    foreach side {p n} {
        set rows [lsearch -all $kinds $side]
        set nearest [lindex [lsort -real -command [list nearer $middle] $rows] 0]
        for {set spare 0} {$spare < $spares} {incr spare} {
            set column [expr {$spare % 2 ? $spare / 2 : $columns - 1 - $spare / 2}]
            lset slots $nearest $column s
        }
    }
    return [list $kinds $slots]
}

proc nearer {middle a b} {
    return [expr {abs($a - $middle) < abs($b - $middle) ? -1 : 1}]
}

# MIM UNIT
# The generator draws the plate with its bottom-plate via on the east side.
# Offsets below are from the plate's lower-left corner.
proc mim {name x y} {
    global unit
    return [device $name $x $y sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
}

# tie the top plate of a dummy or spare to its own bottom plate
proc short_unit {x y width} {
    global unit
    set middle [expr {$y + 0.2 + $unit / 2.0}]
    rect metal4 [expr {$x + $unit - 0.1}] [expr {$middle - 0.5}] \
        [expr {$x + $width - 0.4}] [expr {$middle + 0.5}]
}

proc top_via {x y upper} {
    global unit
    set cx [expr {$x + 0.2 + $unit / 2.0}]
    set cy [expr {$y + 0.2 + $unit / 2.0 + ($upper ? 1.6 : -1.6)}]
    rect via4 [expr {$cx - 0.59}] [expr {$cy - 0.59}] [expr {$cx + 0.59}] [expr {$cy + 0.59}]
}

# SWITCH
# Two-finger nfet at L=0.15: sources outside, drain in the middle, one gate
# contact at each end. Offsets are from the device centre.
proc bottom_switch {name cx cy width} {
    global switch_length
    set finger [expr {$width / 2.0}]
    set h [expr {$finger / 2.0}]
    set extent [device $name 0 0 sky130_fd_pr__nfet_01v8 w $finger l $switch_length \
        nf 2 guard 1 full_metal 1]
    lassign $extent x1 y1 x2 y2
    # recentre on cx cy
    select cell $name
    move [grid [expr {$cx - ($x1 + $x2) / 2.0}]]um [grid [expr {$cy - ($y1 + $y2) / 2.0}]]um
    select clear

    # sources to the guard ring, ring to vss
    rect locali [expr {$cx - 1.135}] [expr {$cy - 0.3}] [expr {$cx - 0.395}] [expr {$cy + 0.3}]
    rect locali [expr {$cx + 0.395}] [expr {$cy - 0.3}] [expr {$cx + 1.135}] [expr {$cy + 0.3}]
    rect viali [expr {$cx + 0.965}] [expr {$cy - $h + 0.3}] [expr {$cx + 1.135}] [expr {$cy + $h - 0.3}]

    # gate contacts around the west side
    set top [expr {$cy + $h}]
    set bottom [expr {$cy - $h}]
    rect metal1 [expr {$cx + 0.095}] [expr {$top + 0.16}] [expr {$cx + 0.385}] [expr {$top + 0.9}]
    rect metal1 [expr {$cx - 1.7}] [expr {$top + 0.6}] [expr {$cx + 0.385}] [expr {$top + 0.9}]
    rect metal1 [expr {$cx - 0.385}] [expr {$bottom - 0.9}] [expr {$cx - 0.095}] [expr {$bottom - 0.16}]
    rect metal1 [expr {$cx - 1.7}] [expr {$bottom - 0.9}] [expr {$cx - 0.095}] [expr {$bottom - 0.6}]

    # drain up to metal3, via1 and via3 on the lower half, via2 on the upper
    set reach [expr {$h - 0.5}]
    rect metal1 [expr {$cx - 0.175}] [expr {$cy - $reach}] [expr {$cx + 0.175}] [expr {$cy + $reach}]
    rect metal2 [expr {$cx - 0.2}] [expr {$cy - $reach}] [expr {$cx + 0.2}] [expr {$cy + $reach}]
    rect metal3 [expr {$cx - 0.25}] [expr {$cy - $reach}] [expr {$cx + 0.25}] [expr {$cy + $reach}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - $reach + 0.1}] [expr {$cx + 0.13}] [expr {$cy - 0.2}]
    rect via2 [expr {$cx - 0.14}] [expr {$cy + 0.2}] [expr {$cx + 0.14}] [expr {$cy + $reach - 0.1}]
}

# BANK
# Columns: west dummies, the active columns, east dummies, the metal3
# collector of the minus switched rows, the metal4 collector of the plus
# switched rows, then the switches. Top plates run on metal5, plus to the
# west bus and minus to the east bus.
proc bank {cell fixed switched columns switch_width top_p top_n bottom_p bottom_n} {
    global unit
    new_cell $cell
    lassign [bank_slots $fixed $switched $columns] kinds slots
    set rows [llength $kinds]
    set extent [mim xprobe 0 0]
    select cell xprobe
    delete
    set pitch [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set plate [expr {[lindex $extent 3] - [lindex $extent 1]}]
    set row_pitch [expr {$plate + 1.2}]
    set west [expr {-$pitch - 1.2}]
    set east [expr {$columns * $pitch + 1.2}]
    set bottom [expr {-$row_pitch}]
    set top [expr {$rows * $row_pitch}]

    # dummy ring
    set index 0
    foreach y [list $bottom $top] {
        foreach x [list $west $east] {
            mim xd[incr index] $x $y
            short_unit $x $y $pitch
        }
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            mim xd[incr index] $x $y
            short_unit $x $y $pitch
        }
        rect metal3 [expr {$west + $pitch}] $y 0 [expr {$y + $plate}]
        rect metal3 [expr {$columns * $pitch}] $y $east [expr {$y + $plate}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        foreach x [list $west $east] {
            mim xd[incr index] $x $y
            short_unit $x $y $pitch
        }
    }
    for {set row -1} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch + $plate}]
        rect metal3 $west $y [expr {$west + $pitch}] [expr {$y + 1.2}]
        rect metal3 $east $y [expr {$east + $pitch}] [expr {$y + 1.2}]
    }

    # active rows
    set collector_n [expr {$east + $pitch + 0.45}]
    set collector_p [expr {$east + $pitch + 1.8}]
    set spans {p {} n {}}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        set kind [lindex $kinds $row]
        set used {}
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            set side [lindex $slots $row $column]
            mim xc${row}_$column $x $y
            if {$side eq "s"} {
                short_unit $x $y $pitch
            } else {
                top_via $x $y [expr {$side eq "p"}]
                dict set used $side 1
            }
        }
        set yc [expr {$y + $plate / 2.0}]
        if {[dict exists $used p]} {
            rect metal5 [expr {$west + 2.86}] [expr {$yc + 0.8}] \
                [expr {$columns * $pitch}] [expr {$yc + 2.4}]
        }
        if {[dict exists $used n]} {
            rect metal5 0 [expr {$yc - 2.4}] [expr {$east + $pitch - 2.86}] [expr {$yc - 0.8}]
        }
        if {$kind eq "f"} {
            rect metal3 [expr {$west + $pitch}] $y 0 [expr {$y + $plate}]
            rect metal3 [expr {$columns * $pitch}] $y $east [expr {$y + $plate}]
            continue
        }

        # switched row: escape on metal4 through the gap above the row
        set bar [expr {$columns * $pitch - 0.5}]
        set gap [expr {$y + $plate + 0.24}]
        rect metal4 $bar [expr {$y + 0.06}] [expr {$bar + 0.48}] [expr {$gap + 0.72}]
        if {$kind eq "n"} {
            rect metal4 $bar $gap [expr {$collector_n + 1.0}] [expr {$gap + 0.72}]
            rect via3 [expr {$collector_n + 0.2}] [expr {$gap + 0.2}] \
                [expr {$collector_n + 0.8}] [expr {$gap + 0.52}]
        } else {
            rect metal4 $bar $gap [expr {$collector_p + 1.0}] [expr {$gap + 0.72}]
        }
        dict lappend spans $kind $gap [expr {$gap + 0.72}]
    }

    # top-plate buses
    set low [expr {$plate / 2.0 - 2.4}]
    set high [expr {($rows - 1) * $row_pitch + $plate / 2.0 + 2.4}]
    pin $top_p metal5 [expr {$west + 2.86}] $low [expr {$west + 5.86}] $high
    pin $top_n metal5 [expr {$east + $pitch - 5.86}] $low [expr {$east + $pitch - 2.86}] $high

    # switches either side of the middle gap, vss on metal2 through that gap
    set middle [expr {($rows / 2) * $row_pitch - 0.6}]
    set h [expr {$switch_width / 4.0}]
    set sx [expr {$collector_p + 3.5}]
    set sy_p [expr {$middle + 1.9 + $h}]
    set sy_n [expr {$middle - 1.9 - $h}]
    bottom_switch xsp $sx $sy_p $switch_width
    bottom_switch xsn $sx $sy_n $switch_width
    pin csw metal1 [expr {$sx - 1.7}] [expr {$sy_n - $h - 0.9}] \
        [expr {$sx - 1.4}] [expr {$sy_p + $h + 0.9}]
    pin vss metal1 [expr {$sx + 0.9}] [expr {$sy_n - $h + 0.3}] \
        [expr {$sx + 1.3}] [expr {$sy_p + $h - 0.3}]
    rect metal2 [expr {$east + 2.9}] [expr {$middle - 0.2}] [expr {$sx + 1.3}] [expr {$middle + 0.2}]
    rect via2 [expr {$east + 3.0}] [expr {$middle - 0.14}] [expr {$east + 3.28}] [expr {$middle + 0.14}]
    rect via1 [expr {$sx + 0.97}] [expr {$middle - 0.13}] [expr {$sx + 1.23}] [expr {$middle + 0.13}]

    # collectors to the drains: metal3 under the plus collector for the minus
    # switch, metal4 for the plus switch
    set join_n [expr {$sy_n + 0.2}]
    set join_p [expr {$sy_p - 0.2}]
    rect metal3 $collector_n $join_n [expr {$sx + 0.25}] [expr {$join_n + 0.6}]
    rect metal4 $collector_p [expr {$join_p - 0.6}] [expr {$sx + 0.25}] $join_p
    rect via3 [expr {$sx - 0.16}] [expr {$join_p - 0.5}] [expr {$sx + 0.16}] [expr {$join_p - 0.1}]
    set span_n [concat [dict get $spans n] $join_n [expr {$join_n + 0.6}]]
    set span_p [concat [dict get $spans p] [expr {$join_p - 0.6}] $join_p]
    rect metal3 $collector_n [tcl::mathfunc::min {*}$span_n] \
        [expr {$collector_n + 1.0}] [tcl::mathfunc::max {*}$span_n]
    rect metal4 $collector_p [tcl::mathfunc::min {*}$span_p] \
        [expr {$collector_p + 1.0}] [tcl::mathfunc::max {*}$span_p]
    tag $bottom_n metal3 $collector_n $join_n [expr {$collector_n + 1.0}] [expr {$join_n + 0.6}]
    tag $bottom_p metal4 $collector_p [expr {$join_p - 0.6}] [expr {$collector_p + 1.0}] $join_p
    save $cell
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
file mkdir build/layout
cd build/layout
bank rapgmc_c1 $c1_fixed $c1_switched $c1_columns $c1_switch_width n1p n1n b1p b1n
bank rapgmc_c2 $c2_fixed $c2_switched $c2_columns $c2_switch_width outp outn b2p b2n
triode_pair
cellname delete (UNNAMED)
writeall force
quit -noprompt
