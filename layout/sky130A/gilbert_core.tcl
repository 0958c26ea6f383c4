# sizes
set quad_width 6.0
set quad_length 0.15
set quad_fingers 8
set vi_width 4.0
set vi_length 0.3
set vi_fingers 8
set load_width 2.85
set load_length 4.8
set load_segments 2

# spacings
set ring_width 0.8
set ring_clearance 0.5
set unit_space 0.27
set gate_bus 0.4
set bus_space 0.3
set middle_gap 1.2
set track_space 0.3
set if_bus 1.0
set strap_width 0.8
set side_column 2.1
set load_space 0.48
set load_clearance 0.6

set out_dir build/sky130A
file mkdir $out_dir

if {$quad_fingers % 2 || $vi_fingers % 4} {
    error "quad_fingers must be even and vi_fingers a multiple of 4 for common-centroid rows"
}

# helpers
proc internal {microns} {
    return [expr {round($microns * 200)}]
}

proc microns {value} {
    return [expr {$value / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc generate {name device params} {
    set params [dict merge [sky130::${device}_defaults] $params]
    set params [sky130::${device}_check $params]
    cellname rename [magic::gencell_makecell sky130::$device {*}$params] $name
}

proc bounds {cell} {
    load $cell
    select top cell
    set found [lmap value [box values] {microns $value}]
    select clear
    return $found
}

proc extent {cell layer area} {
    load $cell
    box values {*}[lmap value $area {internal $value}]
    select clear
    select area $layer
    set found [lmap value [select bbox] {microns $value}]
    select clear
    return $found
}

# shape of a generated unit: bounds, diffusion, gate pad and strip centres
proc describe {cell fingers} {
    set bbox [bounds $cell]
    lassign $bbox x1 y1 x2 y2
    set diff [extent $cell ndiff $bbox]
    lassign $diff dx1 dy1 dx2 dy2
    if {[expr {$y2 - $dy2}] > [expr {$dy1 - $y1}]} {
        set pad [extent $cell metal1 [list $x1 [expr {$dy2 + 0.01}] $x2 $y2]]
    } else {
        set pad [extent $cell metal1 [list $x1 $y1 $x2 [expr {$dy1 - 0.01}]]]
    }
    lassign [extent $cell ndiffc $bbox] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - 0.17) / $fingers}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$cx1 + 0.085 + $k * $pitch}]
    }
    return [dict create bbox $bbox diff $diff pad $pad strips $strips]
}

proc place {cell name x y} {
    global shape
    lassign [dict get $shape $cell bbox] x1 y1
    box values [internal [expr {$x + $x1}]] [internal [expr {$y + $y1}]] \
        [internal [expr {$x + $x1}]] [internal [expr {$y + $y1}]]
    getcell $cell
    identify $name
}

proc via1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc via2 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# strip of a unit onto a horizontal met2 track
proc strip_via {x track} {
    lassign $track y1 y2
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# devices
cellname create gilbert_core_parts
load gilbert_core_parts
set common {guard 0 m 1}
generate gilbert_core_quad_top sky130_fd_pr__nfet_01v8 [dict merge $common \
    [list w $quad_width l $quad_length nf 1 topc 1 botc 0]]
generate gilbert_core_quad_bottom sky130_fd_pr__nfet_01v8 [dict merge $common \
    [list w $quad_width l $quad_length nf 1 topc 0 botc 1]]
generate gilbert_core_vi_top sky130_fd_pr__nfet_01v8 [dict merge $common \
    [list w $vi_width l $vi_length nf 2 topc 1 botc 0]]
generate gilbert_core_vi_bottom sky130_fd_pr__nfet_01v8 [dict merge $common \
    [list w $vi_width l $vi_length nf 2 topc 0 botc 1]]
generate gilbert_core_vi_dummy sky130_fd_pr__nfet_01v8 [dict merge $common \
    [list w $vi_width l $vi_length nf 1 topc 1 botc 0]]
set load_model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $load_width]]
generate gilbert_core_load $load_model [dict merge $common \
    [list w $load_width l $load_length nx 1]]

set shape [dict create]
foreach {cell fingers} {gilbert_core_quad_top 1 gilbert_core_quad_bottom 1 \
        gilbert_core_vi_top 2 gilbert_core_vi_bottom 2 gilbert_core_vi_dummy 1} {
    dict set shape $cell [describe $cell $fingers]
}
set load_bbox [bounds gilbert_core_load]
lassign $load_bbox lx1 ly1 lx2 ly2
set load_pad_low [extent gilbert_core_load metal1 [list $lx1 $ly1 $lx2 0]]
set load_pad_high [extent gilbert_core_load metal1 [list $lx1 0 $lx2 $ly2]]
dict set shape gilbert_core_load [dict create bbox $load_bbox]

cellname create gilbert_core
load gilbert_core
cellname delete gilbert_core_parts
snap internal

# row widths
proc width_of {cell} {
    global shape
    lassign [dict get $shape $cell diff] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

set quad_units [expr {2 * $quad_fingers}]
set quad_pitch [expr {ceil(([width_of gilbert_core_quad_top] + $unit_space) * 100) / 100.0}]
set quad_active [expr {($quad_units - 1) * $quad_pitch + [width_of gilbert_core_quad_top]}]
set quad_half [expr {$quad_active / 2 + $quad_pitch}]

set vi_units [expr {$vi_fingers}]
set vi_pitch [expr {ceil(([width_of gilbert_core_vi_top] + $unit_space) * 100) / 100.0}]
set vi_active [expr {($vi_units - 1) * $vi_pitch + [width_of gilbert_core_vi_top]}]
set vi_dummy_offset [expr {$vi_active / 2 + $unit_space + [width_of gilbert_core_vi_dummy] / 2}]
set vi_half [expr {$vi_dummy_offset + [width_of gilbert_core_vi_dummy] / 2}]

set load_count [expr {2 * $load_segments + 2}]
set load_pitch [expr {ceil(($lx2 - $lx1 + $load_space) * 100) / 100.0}]
set load_half [expr {(($load_count - 1) * $load_pitch + $lx2 - $lx1) / 2}]

set half [expr {max($quad_half + [width_of gilbert_core_quad_top] / 2 + $side_column, \
    $vi_half + $side_column, $load_half + $load_clearance)}]
set half [expr {ceil($half * 100) / 100.0}]
set cx [expr {$ring_width + $half}]
set inner_left $ring_width
set inner_right [expr {$cx + $half}]
set cell_width [expr {$inner_right + $ring_width}]

# vertical stack, bottom up
proc pad_gap {cell side} {
    global shape
    lassign [dict get $shape $cell diff] dx1 dy1 dx2 dy2
    lassign [dict get $shape $cell pad] px1 py1 px2 py2
    if {$side eq "top"} {
        return [list [expr {$py1 - $dy2}] [expr {$py2 - $dy2}]]
    }
    return [list [expr {$dy1 - $py2}] [expr {$dy1 - $py1}]]
}

lassign [pad_gap gilbert_core_quad_top top] strip_gap pad_reach
set outer_bus [expr {max($gate_bus, $pad_reach - $strip_gap + 0.1)}]

set rfp_bus [list [expr {$ring_width + $ring_clearance}] 0]
lset rfp_bus 1 [expr {[lindex $rfp_bus 0] + $outer_bus}]
set vi_bottom [expr {[lindex $rfp_bus 1] + $strip_gap}]
set vi_top [expr {$vi_bottom + $vi_width}]
set rfn_bus [list [expr {$vi_top + $strip_gap}] [expr {$vi_top + $strip_gap + $outer_bus}]]
set lop_low_bus [list [expr {[lindex $rfn_bus 1] + $bus_space}] 0]
lset lop_low_bus 1 [expr {[lindex $lop_low_bus 0] + $outer_bus}]
set row2_bottom [expr {[lindex $lop_low_bus 1] + $strip_gap}]
set row2_top [expr {$row2_bottom + $quad_width}]
set lon_bus [list [expr {$row2_top + $strip_gap}] [expr {$row2_top + $middle_gap - $strip_gap}]]
set row1_bottom [expr {$row2_top + $middle_gap}]
set row1_top [expr {$row1_bottom + $quad_width}]
set lop_high_bus [list [expr {$row1_top + $strip_gap}] [expr {$row1_top + $strip_gap + $outer_bus}]]
set zone_bottom [expr {[lindex $lop_high_bus 1] + $bus_space}]
set ifcp_bus [list $zone_bottom [expr {$zone_bottom + $if_bus}]]
set ifcn_bus [list [expr {$zone_bottom + $if_bus + $bus_space}] [expr {$zone_bottom + 2 * $if_bus + $bus_space}]]
set zone_top [lindex $ifcn_bus 1]
set load_y [expr {$zone_top - [lindex $load_pad_low 3]}]
set vdd_bus [list [expr {$load_y + [lindex $load_pad_high 1]}] [expr {$load_y + [lindex $load_pad_high 3]}]]
set inner_top [expr {$load_y + $ly2 + $load_clearance}]
set cell_height [expr {$inner_top + $ring_width}]

# tracks over the rows, bottom up
proc tracks {bottom height nets} {
    global track_space
    set count [llength $nets]
    set size [expr {($height - ($count - 1) * $track_space) / $count}]
    set found [dict create]
    foreach net $nets {
        dict set found $net [list $bottom [expr {$bottom + $size}]]
        set bottom [expr {$bottom + $size + $track_space}]
    }
    return $found
}
set row1_tracks [tracks $row1_bottom $quad_width {TP IFCP IFCN}]
set row2_tracks [tracks $row2_bottom $quad_width {TN IFCP IFCN}]
set vi_tracks [tracks $vi_bottom $vi_width {VSS TP TN}]

# quad rows, ABBA BAAB with the second row complemented
set row1_order {}
for {set group 0} {$group < $quad_fingers / 2} {incr group} {
    lappend row1_order {*}[expr {$group % 2 ? {B A A B} : {A B B A}}]
}
set row2_order [string map {A B B A} $row1_order]

proc unit_x {index count pitch} {
    global cx
    return [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}]
}

proc quad_row {order roles bottom row_tracks prefix} {
    global shape quad_pitch quad_units
    set counts {}
    foreach letter $order index [lsort -integer [lsearch -all $order *]] {
        lassign [dict get $roles $letter] device drain cell
        lassign [dict get $shape $cell diff] dx1 dy1
        set x [unit_x $index $quad_units $quad_pitch]
        dict incr counts $device
        place $cell ${device}_[dict get $counts $device] $x [expr {$bottom - $dy1}]
        lassign [dict get $shape $cell strips] left right
        if {$index < $quad_units / 2} {
            set drain_x [expr {$x + $right}]
            set source_x [expr {$x + $left}]
        } else {
            set drain_x [expr {$x + $left}]
            set source_x [expr {$x + $right}]
        }
        strip_via $drain_x [dict get $row_tracks $drain]
        strip_via $source_x [dict get $row_tracks [dict get $roles source]]
    }
}

quad_row $row1_order {A {M1 IFCP gilbert_core_quad_top} B {M2 IFCN gilbert_core_quad_bottom} source TP} \
    $row1_bottom $row1_tracks row1
quad_row $row2_order {A {M3 IFCP gilbert_core_quad_top} B {M4 IFCN gilbert_core_quad_bottom} source TN} \
    $row2_bottom $row2_tracks row2

# V-I pair, ABBA
set vi_order {}
for {set group 0} {$group < $vi_units / 4} {incr group} {
    lappend vi_order A B B A
}
set counts {}
foreach letter $vi_order index [lsort -integer [lsearch -all $vi_order *]] {
    lassign [expr {$letter eq "A" ? {M5 TP gilbert_core_vi_bottom} : {M6 TN gilbert_core_vi_top}}] device drain cell
    lassign [dict get $shape $cell diff] dx1 dy1
    set x [unit_x $index $vi_units $vi_pitch]
    dict incr counts $device
    place $cell ${device}_[dict get $counts $device] $x [expr {$vi_bottom - $dy1}]
    lassign [dict get $shape $cell strips] left middle right
    strip_via [expr {$x + $middle}] [dict get $vi_tracks $drain]
    strip_via [expr {$x + $left}] [dict get $vi_tracks VSS]
    strip_via [expr {$x + $right}] [dict get $vi_tracks VSS]
}

# dummies, every terminal on VSS
proc dummy {cell name x bottom side} {
    global shape cx inner_left inner_right
    lassign [dict get $shape $cell diff] dx1 dy1 dx2 dy2
    lassign [dict get $shape $cell pad] px1 py1 px2 py2
    lassign [dict get $shape $cell strips] first
    set last [lindex [dict get $shape $cell strips] end]
    place $cell $name $x [expr {$bottom - $dy1}]
    set y1 $bottom
    set y2 [expr {$bottom + $dy2 - $dy1}]
    if {$py1 > $dy2} {
        set y2 [expr {$bottom - $dy1 + $py2}]
    } else {
        set y1 [expr {$bottom - $dy1 + $py1}]
    }
    rect metal1 [expr {$x + $first - 0.115}] $y1 [expr {$x + $last + 0.115}] $y2
    set middle [expr {$bottom + ($dy2 - $dy1) / 2}]
    if {$x < $cx} {
        rect metal1 $inner_left [expr {$middle - 0.25}] $x [expr {$middle + 0.25}]
    } else {
        rect metal1 $x [expr {$middle - 0.25}] $inner_right [expr {$middle + 0.25}]
    }
}

set quad_dummy_offset [expr {($quad_units + 1) / 2.0 * $quad_pitch}]
foreach side {-1 1} tag {left right} {
    set x [expr {$cx + $side * $quad_dummy_offset}]
    dummy gilbert_core_quad_top quad_dummy_${tag}_high $x $row1_bottom top
    dummy gilbert_core_quad_bottom quad_dummy_${tag}_low $x $row2_bottom bottom
    dummy gilbert_core_vi_dummy vi_dummy_${tag} [expr {$cx + $side * $vi_dummy_offset}] $vi_bottom top
}

# row tracks
set quad_left [expr {$cx - $quad_active / 2}]
set quad_right [expr {$cx + $quad_active / 2}]
set vi_left [expr {$cx - $vi_active / 2}]
set vi_right [expr {$cx + $vi_active / 2}]
foreach row_tracks [list $row1_tracks $row2_tracks] {
    dict for {net span} $row_tracks {
        rect metal2 $quad_left [lindex $span 0] $quad_right [lindex $span 1]
    }
}
dict for {net span} $vi_tracks {
    lassign $span y1 y2
    if {$net eq "VSS"} {
        rect metal2 0 $y1 $cell_width $y2
        via1 0 $y1 $ring_width $y2
        via1 $inner_right $y1 $cell_width $y2
    } else {
        rect metal2 $vi_left $y1 $vi_right $y2
    }
}

# gate buses
proc bus {span x1 x2} {
    rect metal1 $x1 [lindex $span 0] $x2 [lindex $span 1]
}
bus $rfp_bus $vi_left $vi_right
bus $rfn_bus $vi_left $vi_right
bus $lop_low_bus $quad_left $quad_right
bus $lop_high_bus $quad_left $quad_right
set lop_strap [list [expr {$quad_right + $quad_pitch + 0.4}] [expr {$quad_right + $quad_pitch + 1.0}]]
set lon_pad [list [expr {[lindex $lop_strap 1] + 0.3}] [expr {[lindex $lop_strap 1] + 0.9}]]
bus $lon_bus $quad_left [lindex $lon_pad 1]

# LO and RF exits
foreach span [list $lop_high_bus $lop_low_bus] {
    lassign $span y1 y2
    via1 [expr {$quad_right - 0.5}] $y1 $quad_right $y2
    rect metal2 [expr {$quad_right - 0.5}] $y1 [lindex $lop_strap 1] $y2
}
rect metal2 [lindex $lop_strap 0] [lindex $lop_low_bus 0] [lindex $lop_strap 1] [lindex $lop_high_bus 1]
set lon_mid [expr {([lindex $lon_bus 0] + [lindex $lon_bus 1]) / 2}]
via1 [lindex $lon_pad 0] [expr {$lon_mid - 0.3}] [lindex $lon_pad 1] [expr {$lon_mid + 0.3}]
rect metal2 [lindex $lon_pad 0] [expr {$lon_mid - 0.3}] $cell_width [expr {$lon_mid + 0.3}]
rect metal2 [lindex $lop_strap 0] [lindex $lop_high_bus 0] $cell_width [lindex $lop_high_bus 1]
foreach span [list $rfp_bus $rfn_bus] {
    lassign $span y1 y2
    via1 $vi_left $y1 [expr {$vi_left + 0.5}] $y2
    rect metal2 0 $y1 [expr {$vi_left + 0.5}] $y2
}

# loads, dummy segment at each end
set load_order [list dummy]
for {set k 0} {$k < $load_segments} {incr k} {
    lappend load_order IFCP IFCN
}
lappend load_order dummy
set pad_width [expr {[lindex $load_pad_low 2] - [lindex $load_pad_low 0]}]
set counts {}
foreach net $load_order index [lsort -integer [lsearch -all $load_order *]] {
    set x [unit_x $index $load_count $load_pitch]
    set x1 [expr {$x + [lindex $load_pad_low 0]}]
    set x2 [expr {$x + [lindex $load_pad_low 2]}]
    if {$net eq "dummy"} {
        place gilbert_core_load load_dummy_$index $x $load_y
        foreach pad [list $load_pad_low $load_pad_high] {
            set y1 [expr {$load_y + [lindex $pad 1]}]
            set y2 [expr {$load_y + [lindex $pad 3]}]
            if {$x < $cx} {
                rect metal1 $inner_left $y1 $x2 $y2
            } else {
                rect metal1 $x1 $y1 $inner_right $y2
            }
        }
        continue
    }
    set device [expr {$net eq "IFCP" ? "RD1" : "RD2"}]
    dict incr counts $device
    place gilbert_core_load ${device}_[dict get $counts $device] $x $load_y
    rect metal1 $x1 $zone_bottom $x2 [expr {$load_y + [lindex $load_pad_low 3]}]
    set span [expr {$net eq "IFCP" ? $ifcp_bus : $ifcn_bus}]
    via1 $x1 [lindex $span 0] $x2 [lindex $span 1]
    via1 $x1 [lindex $vdd_bus 0] $x2 [lindex $vdd_bus 1]
}

# IF buses, VDD bus
set if_left [unit_x 0 $load_count $load_pitch]
set if_right [unit_x [expr {$load_count - 1}] $load_count $load_pitch]
foreach span [list $ifcp_bus $ifcn_bus] {
    rect metal2 [expr {$if_left - $strap_width / 2}] [lindex $span 0] \
        [expr {$if_right + $strap_width / 2}] [lindex $span 1]
}
rect metal2 0 [lindex $vdd_bus 0] $cell_width [lindex $vdd_bus 1]

# straps on met3
set slots {IFCP TP IFCN TN TN IFCP TP IFCN}
set slot_pitch [expr {floor($quad_active / [llength $slots] * 100) / 100.0}]
foreach net $slots index [lsort -integer [lsearch -all $slots *]] {
    set x [unit_x $index [llength $slots] $slot_pitch]
    set x1 [expr {$x - $strap_width / 2}]
    set x2 [expr {$x + $strap_width / 2}]
    switch $net {
        IFCP - IFCN {
            set bus [expr {$net eq "IFCP" ? $ifcp_bus : $ifcn_bus}]
            set stops [list $bus [dict get $row1_tracks $net] [dict get $row2_tracks $net]]
        }
        TP {
            set stops [list [dict get $row1_tracks TP] [dict get $vi_tracks TP]]
        }
        TN {
            set stops [list [dict get $row2_tracks TN] [dict get $vi_tracks TN]]
        }
    }
    set low [lindex [lindex $stops end] 0]
    set high [lindex [lindex $stops 0] 1]
    rect metal3 $x1 $low $x2 $high
    foreach span $stops {
        via2 $x1 [lindex $span 0] $x2 [lindex $span 1]
    }
}

# IF pins run up over the dummy segments
foreach net {IFCP IFCN} x [list $if_left $if_right] {
    set span [expr {$net eq "IFCP" ? $ifcp_bus : $ifcn_bus}]
    set x1 [expr {$x - $strap_width / 2}]
    set x2 [expr {$x + $strap_width / 2}]
    via2 $x1 [lindex $span 0] $x2 [lindex $span 1]
    rect metal3 $x1 [lindex $span 0] $x2 $cell_height
}

# substrate ring
proc ring {x1 y1 x2 y2 width} {
    foreach {layer inset} {psubdiff 0 locali 0.1 psubdiffcont 0.23 viali 0.23 metal1 0} {
        set a [expr {$width - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $a}]
        rect $layer [expr {$x1 + $inset}] [expr {$y2 - $a}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $a}] [expr {$y2 - $inset}]
        rect $layer [expr {$x2 - $a}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}
ring 0 0 $cell_width $cell_height $ring_width

# pins
set edge 0.8
set if_pin_low [expr {$cell_height - $edge}]
pin IFCP metal3 [expr {$if_left - $strap_width / 2}] $if_pin_low [expr {$if_left + $strap_width / 2}] $cell_height 1
pin IFCN metal3 [expr {$if_right - $strap_width / 2}] $if_pin_low [expr {$if_right + $strap_width / 2}] $cell_height 2
pin LOP metal2 [expr {$cell_width - $edge}] [lindex $lop_high_bus 0] $cell_width [lindex $lop_high_bus 1] 3
pin LON metal2 [expr {$cell_width - $edge}] [expr {$lon_mid - 0.3}] $cell_width [expr {$lon_mid + 0.3}] 4
pin RFP metal2 0 [lindex $rfp_bus 0] $edge [lindex $rfp_bus 1] 5
pin RFN metal2 0 [lindex $rfn_bus 0] $edge [lindex $rfn_bus 1] 6
pin VDD metal2 0 [lindex $vdd_bus 0] $edge [lindex $vdd_bus 1] 7
pin VSS metal1 [expr {$cx - 0.4}] 0 [expr {$cx + 0.4}] $ring_width 8

# write
select top cell
puts "gilbert_core: [format %.3f $cell_width] x [format %.3f $cell_height] um"
gds write $out_dir/gilbert_core.gds
foreach cell [concat [cellname list children gilbert_core] gilbert_core] {
    load $cell
    save $out_dir/$cell
}
quit -noprompt
