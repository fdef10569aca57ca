# Namtick converter core, drawn from the kit's device generators

# Values that may still move
set r1_segments 10
set r1_length 75.17
set r2_segments 10
set r2_length 97.19
set c0_units 132
set bits 7

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}

# Array pitch
# The channel left of every column holds one m4 track for each net of the array, a shield
# between neighbours, and the stub via of its units. Unrelated m3 must stay 1.34 um from
# a MIM top plate (capm.11), so the stub via sits 1.4 um clear of the unit on its right.
set unit_half_x 4.93
set unit_half_y 4.2
set channel 13.6
set pitch_x [expr {2 * $unit_half_x + $channel}]
set pitch_y 9.4
set track_pitch 0.75
set bus_pitch 1.2
set switch_pitch 5.0
set resistor_pitch 3.0

# Drawing helpers, in um
snap internal
proc u {x} {return [expr {int(round($x / 0.005))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.36
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc place {cell x y {name ""}} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [u $x] [u $y]]
    if {$name ne ""} {
        select cell $instance
        identify $name
    }
    select clear
    return $instance
}

proc pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# Kit devices
set generate magic::gencell_makecell
set unit_cell [$generate sky130::sky130_fd_pr__cap_mim_m3_1 w 8 l 8]
set r1_cell [$generate sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $r1_length guard 0]
set r2_cell [$generate sky130::sky130_fd_pr__res_generic_po w 1 l $r2_length guard 0]

proc mos_cell {type w} {
    global generate mos_cells
    if {![info exists mos_cells($type,$w)]} {
        set mos_cells($type,$w) [$generate sky130::sky130_fd_pr__${type}_01v8 w $w l 0.15]
    }
    return $mos_cells($type,$w)
}

load namtick_converter

# Common-centroid assignment
# Every pair of cells mirrored through the centre carries one net, so every net shares the
# centroid. Bit 0 is a single unit, so it sits in the innermost pair beside a dummy (or beside
# the odd unit of C_0). Pairs are handed out from the centre outwards, each to the net that is
# furthest behind its share, and the outermost spare pairs stay dummies.
proc assignment {columns rows c0 bits} {
    global pitch_x pitch_y
    set pairs {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set mi [expr {$columns - 1 - $i}]
            set mj [expr {$rows - 1 - $j}]
            if {$j * $columns + $i > $mj * $columns + $mi} continue
            set dx [expr {($i - ($columns - 1) / 2.0) * $pitch_x}]
            set dy [expr {($j - ($rows - 1) / 2.0) * $pitch_y}]
            lappend pairs [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $i $j $mi $mj]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]

    set want(0) [expr {$c0 / 2}]
    for {set k 1} {$k < $bits} {incr k} {set want([expr {$k + 1}]) [expr {1 << ($k - 1)}]}
    set total 0
    foreach net [array names want] {
        set given($net) 0
        incr total $want($net)
    }

    set map {}
    lassign [lindex $pairs 0] - - i j mi mj
    dict set map $i,$j 1
    dict set map $mi,$mj [expr {$c0 % 2 ? 0 : -1}]
    set slot 0
    foreach pair [lrange $pairs 1 end] {
        lassign $pair - - i j mi mj
        set net -1
        if {$slot < $total} {
            set best -1e9
            foreach candidate [lsort -integer [array names want]] {
                set lag [expr {$want($candidate) * ($slot + 1.0) / $total - $given($candidate)}]
                if {$lag > $best + 1e-9} {
                    set best $lag
                    set net $candidate
                }
            }
            incr given($net)
            incr slot
        }
        dict set map $i,$j $net
        dict set map $mi,$mj $net
    }
    return $map
}

set needed [expr {$c0_units + (1 << $bits) - 1 + 1 - $c0_units % 2}]
set core_columns [expr {2 * int(ceil(sqrt($needed * $pitch_y / $pitch_x) / 2.0))}]
set core_rows [expr {int(ceil(double($needed) / $core_columns))}]
set columns [expr {$core_columns + 2}]
set rows [expr {$core_rows + 2}]
set map [assignment $core_columns $core_rows $c0_units $bits]

set array_width [expr {$columns * $pitch_x + $channel}]
set array_height [expr {$rows * $pitch_y}]

# Bus band above the arrays
# The bottom plates rise into the vss bus, which is wide, so the next bus keeps 0.6 um away.
# An off bit floats, so a coupling between two bits would make their weights depend on the
# code. Every bit bus and bit track therefore runs between a shield on vss and a shield on the
# fixed part of its array (cr or va). The two couplings then cancel in the weight, because the
# bit trades the one to cr for the one to vss when it is switched in.
# Each bit bus sits nearer its shield on the fixed part, which offsets what it couples to vss
# through the layers below.
set reference_nets [list cr]
set hold_nets [list va]
for {set k 0} {$k < $bits} {incr k} {
    lappend reference_nets crb$k
    lappend hold_nets chb$k
}
proc shield_net {nets j} {
    return [expr {$j % 2 ? "vss" : [lindex $nets 0]}]
}

set array_top [expr {$array_height - ($pitch_y - 2 * $unit_half_y) / 2.0}]
set vss_low [expr {$array_top + 1.0}]
set vss_high [expr {$vss_low + 1.0}]
set bus_y(vss) [expr {($vss_low + $vss_high) / 2.0}]
set y [expr {$vss_high + 0.6 + 0.3}]
foreach nets [list $reference_nets $hold_nets] {
    set c0 [lindex $nets 0]
    set bus_y($c0) $y
    set shield_rows($c0) {}
    for {set k 0} {$k < $bits} {incr k} {
        # the bus of the fixed part is wider than a shield row
        set near [expr {$k ? 0.85 : 0.9}]
        set y [expr {$y + ($k % 2 ? 1.2 : $near)}]
        set bus_y([lindex $nets [expr {$k + 1}]]) $y
        set y [expr {$y + ($k % 2 ? $near : 1.2)}]
        lappend shield_rows($c0) [list [shield_net $nets [expr {$k + 1}]] $y]
    }
    set y [expr {$y + 0.85 + 0.35}]
}
set lower_nets [concat $reference_nets $hold_nets]
foreach net {vpre_a vpre_c vc vf vdda} {
    lappend lower_nets $net
    set bus_y($net) $y
    set y [expr {$y + $bus_pitch}]
}
set lower_top [expr {$y - $bus_pitch + 0.3}]

# Unit arrays
# Units sit on a 0.4 um m4 track in their column's channel through an m3 jumper, and the
# tracks end on their net's bus. Dummies tie their top plate to the m4 spine of the bottom plate.
# The fixed part uses the first slot, bit k slot 2k + 1, and the shields the even slots between.
# A shield runs down only as far as the tracks beside it, which keeps the fixed part light.
proc draw_array {x0 nets} {
    global columns rows core_columns core_rows map unit_cell unit_half_x unit_half_y
    global pitch_x pitch_y channel track_pitch bus_y vss_high used shield_rows array_width
    global array_top
    set c0 [lindex $nets 0]
    set spine_low [expr {$pitch_y / 2.0 - 4.14}]
    set spine_high [expr {($rows - 0.5) * $pitch_y + 4.14}]
    set shield_top [expr {[lindex $shield_rows($c0) end 1] + 0.25}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + $channel + $unit_half_x + $c * $pitch_x}]
        set left [expr {$x - $unit_half_x}]
        set first_slot [expr {$left - $channel + 0.7}]
        set stub [expr {$left - 1.45}]
        set lowest {}
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {($r + 0.5) * $pitch_y}]
            place $unit_cell $x $y
            set net -1
            if {$c > 0 && $c <= $core_columns && $r > 0 && $r <= $core_rows} {
                set net [dict get $map [expr {$c - 1}],[expr {$r - 1}]]
            }
            if {$net < 0} {
                rect metal4 [expr {$x + 3.075}] [expr {$y - 3}] [expr {$x + 4.5}] [expr {$y + 3}]
                continue
            }
            set track [expr {$first_slot + ($net ? 2 * $net - 1 : 0) * $track_pitch}]
            rect metal4 [expr {$stub - 0.25}] [expr {$y - 0.25}] [expr {$x - 4.53}] [expr {$y + 0.25}]
            via3 $stub $y
            rect metal3 [expr {$track - 0.25}] [expr {$y - 0.2}] [expr {$stub + 0.25}] [expr {$y + 0.2}]
            via3 $track $y
            if {![dict exists $lowest $net]} {dict set lowest $net $y}
        }
        rect metal3 $left [expr {$pitch_y / 2.0 - $unit_half_y}] [expr {$x + $unit_half_x}] $vss_high
        rect metal4 [expr {$x + 4.43}] $spine_low [expr {$x + 4.91}] $spine_high
        if {$c == 0 || $c > $core_columns} continue

        for {set j 0} {$j < [llength $nets]} {incr j} {
            set shield [expr {$first_slot + 2 * $j * $track_pitch}]
            set net [shield_net $nets $j]
            set half [expr {$j ? 0.15 : 0.2}]
            set bottom $array_top
            foreach neighbour [list $j [expr {$j + 1}]] {
                if {[dict exists $lowest $neighbour]} {
                    set bottom [expr {min($bottom, [dict get $lowest $neighbour] - $pitch_y / 2.0)}]
                }
            }
            rect metal4 [expr {$shield - $half}] [expr {max($bottom, $spine_low)}] [expr {$shield + $half}] $shield_top
            via3 $shield $bus_y($net)
            lappend used($net) $shield
            foreach row $shield_rows($c0) {
                lassign $row name y
                if {$name eq $net} {via3 $shield $y}
            }
        }
        dict for {net y} $lowest {
            if {!$net} continue
            set track [expr {$first_slot + (2 * $net - 1) * $track_pitch}]
            set top $bus_y([lindex $nets $net])
            lappend used([lindex $nets $net]) $track
            rect metal4 [expr {$track - 0.2}] [expr {$y - 0.25}] [expr {$track + 0.2}] [expr {$top + 0.25}]
            via3 $track $top
        }
    }
    foreach row $shield_rows($c0) {
        set y [lindex $row 1]
        rect metal3 [expr {$x0 + 0.5}] [expr {$y - 0.2}] [expr {$x0 + $array_width}] [expr {$y + 0.2}]
    }
}

# Trim combs
# The small bits carry a switch, its risers and a bus for only a few units, so they came out
# heavier per unit than the large bits. Each bit gets an m4 finger between fingers of the fixed
# part in the empty channel of the ring column, and the finger's length takes the excess off.
# Lower bits sit nearer the array, so no bit bus passes another bit's finger.
# Lengths are in um below the top of the array, set from the extracted weight of every bit.
set comb_pitch 0.7
set trims {
    crb0 46 crb1 55 crb2 80 crb3 89 crb4 118 crb5 114
    chb0 71 chb1 79 chb2 104 chb3 110 chb4 143 chb5 124
}

proc fixed_finger {net x} {
    global bus_y used shield_rows pitch_y
    rect metal4 [expr {$x - 0.15}] [expr {$pitch_y / 2.0 - 4.14}] [expr {$x + 0.15}] \
        [expr {[lindex $shield_rows($net) end 1] + 0.25}]
    via3 $x $bus_y($net)
    lappend used($net) $x
}

proc draw_comb {x0 nets} {
    global channel comb_pitch trims bus_y used array_top
    set c0 [lindex $nets 0]
    set x [expr {$x0 + $channel - 1.2}]
    fixed_finger $c0 $x
    foreach net [lrange $nets 1 end] {
        set x [expr {$x - $comb_pitch}]
        if {[dict exists $trims $net]} {
            rect metal4 [expr {$x - 0.15}] [expr {$array_top - [dict get $trims $net]}] \
                [expr {$x + 0.15}] [expr {$bus_y($net) + 0.25}]
            via3 $x $bus_y($net)
            lappend used($net) $x
        }
        set x [expr {$x - $comb_pitch}]
        fixed_finger $c0 $x
    }
}

draw_array 0 $reference_nets
draw_array $array_width $hold_nets
draw_comb 0 $reference_nets
draw_comb $array_width $hold_nets
set arrays_right [expr {2 * $array_width}]

# Switches
# Drain on the left strip, source on the right. Source and drain fall to the lower bus band
# in m2, the gate rises to the gate band, and the guard ring is tapped on its left side.
# The low bits sit in the middle of each group, above the centre of their array, so that
# their buses stay short.
set reference_group {
    xn2 nfet 4 cr phi2 vss vss
    xp2 pfet 4 cr phi2b vss vdda
}
set hold_group {
    xna nfet 1 va readyb vpre_a vss
    xpa pfet 1 va ready vpre_a vdda
}
set order {}
for {set k 0} {$k < $bits} {incr k} {
    if {$k % 2} {lappend order $k} else {set order [linsert $order 0 $k]}
}
set bit_widths {0.42 0.42 0.42 0.42 0.84 1.68 3.36}
foreach k $order {
    set w [lindex $bit_widths $k]
    lappend reference_group xsr$k nfet $w crb$k code$k cr vss
    lappend hold_group xph$k nfet 0.42 chb$k readyb vpre_a vss xsh$k nfet $w chb$k code$k va vss
}
lappend reference_group xn1 nfet 4 va phi1 cr vss xp1 pfet 4 va phi1b cr vdda
lappend hold_group xnc nfet 4 vc readyb vpre_c vss xpc pfet 4 vc ready vpre_c vdda
set devices [concat $reference_group $hold_group]

set tallest 0
foreach {name type w d g s b} $devices {
    set bounds [cellname list property [mos_cell $type $w] FIXED_BBOX]
    set ring_y($name) [expr {[lindex $bounds 3] * 0.005}]
    set ring_x($name) [expr {[lindex $bounds 2] * 0.005}]
    set tallest [expr {max($tallest, $ring_y($name))}]
}
set switch_y [expr {$lower_top + 2.0 + $tallest}]
set gate_nets [list phi1 phi1b phi2 phi2b]
for {set k 0} {$k < $bits} {incr k} {lappend gate_nets code$k}
lappend gate_nets ready readyb
set y [expr {$switch_y + $tallest + 1.5}]
foreach net $gate_nets {
    set bus_y($net) $y
    set y [expr {$y + $bus_pitch}]
}
set gate_top [expr {$y - $bus_pitch + 0.3}]

proc riser {net x y} {
    global bus_y used
    lappend used($net) $x
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $bus_y($net)
    via2 $x $bus_y($net)
}

proc group_start {group centre} {
    global switch_pitch
    return [expr {$centre - ([llength $group] / 7 - 1) * $switch_pitch / 2.0}]
}
set x [group_start $reference_group [expr {$array_width / 2.0}]]
set hold_start [group_start $hold_group [expr {1.5 * $array_width}]]
foreach {name type w d g s b} $devices {
    if {$name eq [lindex $hold_group 0]} {set x $hold_start}
    place [mos_cell $type $w] $x $switch_y $name
    set ry $ring_y($name)
    set rx $ring_x($name)
    set half [expr {$w / 2.0}]

    rect metal1 [expr {$x - 0.5}] [expr {$switch_y - $half}] [expr {$x - 0.105}] [expr {$switch_y + $half}]
    rect metal1 [expr {$x + 0.105}] [expr {$switch_y - $half}] [expr {$x + 0.5}] [expr {$switch_y + $half}]
    via1 [expr {$x - 0.34}] $switch_y
    via1 [expr {$x + 0.34}] $switch_y
    riser $d [expr {$x - 0.34}] $switch_y
    riser $s [expr {$x + 0.34}] $switch_y

    # the lower gate contact alone is below the m1 minimum area
    set pad [expr {$switch_y - $ry + 0.395}]
    rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.33}] [expr {$x + 0.145}] $pad

    set top [expr {$switch_y + $ry + 0.6}]
    rect metal1 [expr {$x - 0.145}] [expr {$switch_y + $ry - 0.5}] [expr {$x + 0.145}] $top
    via1 $x $top
    riser $g $x $top

    square mcon [expr {$x - $rx}] $switch_y 0.17
    rect metal1 [expr {$x - 1.66}] [expr {$switch_y - 0.16}] [expr {$x - $rx + 0.115}] [expr {$switch_y + 0.16}]
    via1 [expr {$x - 1.5}] $switch_y
    riser $b [expr {$x - 1.5}] $switch_y

    set x [expr {$x + $switch_pitch}]
}
set switches_right [expr {$x - $switch_pitch + 2.0}]

# Resistors
# R1 and R2 alternate with a dummy of the other kind at each end. R2 is the longer, so the R1
# straps cross R2 bodies below R2's heads and the R2 straps pass above R1's heads, both in m1.
set row [list d2]
for {set i 0} {$i < max($r1_segments, $r2_segments)} {incr i} {
    if {$i < $r1_segments} {lappend row r1}
    if {$i < $r2_segments} {lappend row r2}
}
lappend row d1
set half_height [expr {max($r1_length, $r2_length) / 2.0 + 2.2}]
set resistor_y [expr {$gate_top + 3.0 + $half_height}]
set x [expr {$array_width - [llength $row] * $resistor_pitch / 2.0}]
set index(r1) 0
set index(r2) 0
foreach kind $row {
    set cell $r2_cell
    if {$kind in {r1 d1}} {set cell $r1_cell}
    set instance [place $cell $x $resistor_y]

    # contact heads centred 1.05 um inside the ends
    select cell $instance
    set head [expr {[lindex [box values] 3] * 0.005 - $resistor_y - 1.05}]
    select clear
    set high [expr {$resistor_y + $head}]
    set low [expr {$resistor_y - $head}]
    if {$kind in {d1 d2}} {
        via1 $x $high
        via1 $x $low
        riser vss $x $high
    } else {
        set i $index($kind)
        set first [expr {$i % 2 ? $low : $high}]
        set second [expr {$i % 2 ? $high : $low}]
        set ends($kind,$i) [list $x $first $second]
        incr index($kind)
    }
    set x [expr {$x + $resistor_pitch}]
}
set resistors_right $x

proc chain {kind count first_net last_net} {
    global ends
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign $ends($kind,$i) x1 - y
        lassign $ends($kind,[expr {$i + 1}]) x2
        rect metal1 [expr {$x1 - 0.45}] [expr {$y - 0.4}] [expr {$x2 + 0.45}] [expr {$y + 0.4}]
    }
    lassign $ends($kind,0) x y
    via1 $x $y
    riser $first_net $x $y
    lassign $ends($kind,[expr {$count - 1}]) x - y
    via1 $x $y
    riser $last_net $x $y
}
chain r1 $r1_segments vdda vf
chain r2 $r2_segments vf va

# Buses and ports
# A bus that is no port ends at its last tap, which keeps the coupling between bit buses short.
set ports {vss vpre_a vpre_c vc vf vdda}
lappend ports {*}$gate_nets
set left 1.0
set right [expr {max($arrays_right, $resistors_right) + 1.0}]
rect metal3 $left $vss_low $right $vss_high
foreach net [concat $lower_nets $gate_nets] {
    set xs [lsort -real $used($net)]
    set start [expr {$net in $ports ? $left : [lindex $xs 0] - 0.5}]
    rect metal3 $start [expr {$bus_y($net) - 0.3}] [expr {[lindex $xs end] + 0.5}] [expr {$bus_y($net) + 0.3}]
}
foreach net $ports {
    pin $net metal3 [expr {$left + 0.3}] $bus_y($net)
}

file mkdir $out
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "namtick_converter: arrays of %d x %d units, %.1f x %.1f um" $columns $rows \
    [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write $out/namtick_converter.gds
quit -noprompt
