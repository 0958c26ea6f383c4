# sizes from cocmix size
set sized [apply {{} {source build/sky130A/sizes.tcl}}]
set sizes [dict get $sized sizes]
set quad_fingers [dict get $sizes XM1 nf]
set quad_finger_width [expr {[dict get $sizes XM1 w] / $quad_fingers}]
set quad_length [dict get $sizes XM1 l]
set vi_fingers [dict get $sizes XM5 nf]
set vi_finger_width [expr {[dict get $sizes XM5 w] / $vi_fingers}]
set vi_length [dict get $sizes XM5 l]
set load_width [dict get $sizes XRD1 w]
set load_length [dict get $sizes XRD1 l]
set load_segments [dict get $sizes XRD1 count]

# spacings
# the ring implant overhangs its tap by edge_margin, and the pins run out to that outline
set edge_margin 0.125
set ring_width 0.8
set ring_clearance 0.5
set unit_space 0.27
set gate_bus 0.4
set bus_space 0.3
set middle_gap 1.2
set track_space 0.3
set if_bus 1.2
set strap_width 0.8
set side_column 2.1
set load_space 0.48
set load_clearance 0.8
set tap_strip 0.5
set tap_inset 0.4

set out_dir build/sky130A

# below 0.26 um the generator alternates the gate contacts of a multi-finger device
set vi_unit [expr {$vi_length < 0.26 ? 1 : 2}]
if {$quad_fingers % 2 || $vi_fingers % (2 * $vi_unit)} {
    puts stderr "gilbert_core: quad_fingers must be even and vi_fingers a multiple of [expr {2 * $vi_unit}]"
    exit 1
}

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

# bounds, diffusion, gate pad and strip centres of a generated unit
proc describe {cell fingers} {
    set bbox [bounds $cell]
    lassign $bbox x1 y1 x2 y2
    lassign [extent $cell ndiff $bbox] dx1 dy1 dx2 dy2
    if {$y2 - $dy2 > $dy1 - $y1} {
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
    return [dict create bbox $bbox diff [list $dx1 $dy1 $dx2 $dy2] pad $pad strips $strips]
}

proc width_of {cell} {
    global shape
    lassign [dict get $shape $cell diff] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc place {cell name x y} {
    global shape
    lassign [dict get $shape $cell bbox] x1 y1
    set x [internal [expr {$x + $x1}]]
    set y [internal [expr {$y + $y1}]]
    box values $x $y $x $y
    getcell $cell
    identify $name
}

proc unit_x {index count pitch} {
    global cx
    return [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}]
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

# the generated strips are 0.23 um wide, too narrow to enclose a via1
proc strip_via {x span} {
    lassign $span y1 y2
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}

proc bus {span x1 x2} {
    rect metal1 $x1 [lindex $span 0] $x2 [lindex $span 1]
}

# tracks stay under 3 um so that the wide-metal spacing never applies to them
proc tracks {bottom height nets} {
    global track_space
    set count [llength $nets]
    set size [expr {min(2.9, ($height - ($count - 1) * $track_space) / $count)}]
    set space [expr {($height - $count * $size) / ($count - 1)}]
    set found [dict create]
    foreach net $nets {
        dict set found $net [list $bottom [expr {$bottom + $size}]]
        set bottom [expr {$bottom + $size + $space}]
    }
    return $found
}

proc quad_row {order roles bottom row_tracks} {
    global shape quad_pitch
    set count [llength $order]
    set index 0
    foreach letter $order {
        lassign [dict get $roles $letter] device drain cell
        lassign [dict get $shape $cell diff] dx1 dy1
        lassign [dict get $shape $cell strips] left right
        set x [unit_x $index $count $quad_pitch]
        place $cell ${device}_[dict incr numbers $device] $x [expr {$bottom - $dy1}]
        if {$index < $count / 2} {
            strip_via [expr {$x + $right}] [dict get $row_tracks $drain]
            strip_via [expr {$x + $left}] [dict get $row_tracks [dict get $roles source]]
        } else {
            strip_via [expr {$x + $left}] [dict get $row_tracks $drain]
            strip_via [expr {$x + $right}] [dict get $row_tracks [dict get $roles source]]
        }
        incr index
    }
}

# a plate ties the dummy's strips and gate pad, and a narrow link to the ring keeps the
# met1 below the 3 um wide-metal size
proc dummy {cell name x bottom} {
    global shape cx inner_left inner_right
    lassign [dict get $shape $cell diff] dx1 dy1 dx2 dy2
    lassign [dict get $shape $cell pad] px1 py1 px2 py2
    set strips [dict get $shape $cell strips]
    place $cell $name $x [expr {$bottom - $dy1}]
    set y1 $bottom
    set y2 [expr {$bottom + $dy2 - $dy1}]
    if {$py1 > $dy2} {
        set y2 [expr {$bottom - $dy1 + $py2}]
    } else {
        set y1 [expr {$bottom - $dy1 + $py1}]
    }
    rect metal1 [expr {$x + [lindex $strips 0] - 0.115}] $y1 [expr {$x + [lindex $strips end] + 0.115}] $y2
    set middle [expr {$bottom + ($dy2 - $dy1) / 2}]
    if {$x < $cx} {
        rect metal1 $inner_left [expr {$middle - 0.25}] $x [expr {$middle + 0.25}]
    } else {
        rect metal1 $x [expr {$middle - 0.25}] $inner_right [expr {$middle + 0.25}]
    }
}

proc ring {x1 y1 x2 y2 width} {
    foreach {layer inset} {psubdiff 0 locali 0.1 psubdiffcont 0.23 viali 0.23 metal1 0} {
        set depth [expr {$width - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $depth}]
        rect $layer [expr {$x1 + $inset}] [expr {$y2 - $depth}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $depth}] [expr {$y2 - $inset}]
        rect $layer [expr {$x2 - $depth}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# inner strips keep every n-diffusion within the latch-up distance of a tap
proc tap_strip {y1 y2} {
    global inner_left inner_right tap_inset
    set x1 [expr {$inner_left + $tap_inset}]
    set x2 [expr {$inner_right - $tap_inset}]
    set contact [expr {($y2 - $y1 - 0.17) / 2}]
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + $contact}] [expr {$x2 - 0.1}] [expr {$y2 - $contact}]
    rect viali [expr {$x1 + 0.1}] [expr {$y1 + $contact}] [expr {$x2 - 0.1}] [expr {$y2 - $contact}]
    rect metal1 $inner_left $y1 $inner_right $y2
}

proc pin {name layer x1 y1 x2 y2 index {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use $use
}

# devices
cellname create gilbert_core_parts
load gilbert_core_parts
set common {guard 0 m 1}
generate gilbert_core_quad_top sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $quad_finger_width l $quad_length nf 1 topc 1 botc 0]]
generate gilbert_core_quad_bottom sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $quad_finger_width l $quad_length nf 1 topc 0 botc 1]]
generate gilbert_core_vi_top sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $vi_finger_width l $vi_length nf $vi_unit topc 1 botc 0]]
generate gilbert_core_vi_bottom sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $vi_finger_width l $vi_length nf $vi_unit topc 0 botc 1]]
generate gilbert_core_vi_dummy sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $vi_finger_width l $vi_length nf 1 topc 1 botc 0]]
set load_model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $load_width]]
generate gilbert_core_load $load_model \
    [dict merge $common [list w $load_width l $load_length nx 1]]

set shape [dict create]
foreach {cell fingers} [list gilbert_core_quad_top 1 gilbert_core_quad_bottom 1 \
        gilbert_core_vi_top $vi_unit gilbert_core_vi_bottom $vi_unit gilbert_core_vi_dummy 1] {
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

# widths
set quad_units [expr {2 * $quad_fingers}]
set quad_pitch [expr {ceil(([width_of gilbert_core_quad_top] + $unit_space) * 100) / 100.0}]
set quad_active [expr {($quad_units - 1) * $quad_pitch + [width_of gilbert_core_quad_top]}]
set quad_dummy_offset [expr {($quad_units + 1) / 2.0 * $quad_pitch}]

set vi_pitch [expr {ceil(([width_of gilbert_core_vi_top] + $unit_space) * 100) / 100.0}]
set vi_units [expr {2 * $vi_fingers / $vi_unit}]
set vi_active [expr {($vi_units - 1) * $vi_pitch + [width_of gilbert_core_vi_top]}]
set vi_dummy_offset [expr {$vi_active / 2 + $unit_space + [width_of gilbert_core_vi_dummy] / 2}]

set load_count [expr {2 * $load_segments + 2}]
set load_pitch [expr {ceil(($lx2 - $lx1 + $load_space) * 100) / 100.0}]

set half [expr {max($quad_active / 2 + $quad_pitch + $side_column, \
    $vi_dummy_offset + [width_of gilbert_core_vi_dummy] / 2 + $side_column, \
    (($load_count - 1) * $load_pitch + $lx2 - $lx1) / 2 + $load_clearance)}]
set half [expr {ceil($half * 100) / 100.0}]
set inner_left [expr {$edge_margin + $ring_width}]
set cx [expr {$inner_left + $half}]
set inner_right [expr {$cx + $half}]
set cell_width [expr {2 * $cx}]

set quad_left [expr {$cx - $quad_active / 2}]
set quad_right [expr {$cx + $quad_active / 2}]
set vi_left [expr {$cx - $vi_active / 2}]
set vi_right [expr {$cx + $vi_active / 2}]

# heights, bottom up
lassign [dict get $shape gilbert_core_quad_top diff] dx1 dy1 dx2 dy2
lassign [dict get $shape gilbert_core_quad_top pad] px1 py1 px2 py2
set strip_gap [expr {$py1 - $dy2}]
set outer_bus [expr {max($gate_bus, $py2 - $py1 + 0.1)}]

set y [expr {$inner_left + $ring_clearance}]
set rfp_bus [list $y [expr {$y + $outer_bus}]]
set vi_bottom [expr {[lindex $rfp_bus 1] + $strip_gap}]
set vi_top [expr {$vi_bottom + $vi_finger_width}]
set y [expr {$vi_top + $strip_gap}]
set rfn_bus [list $y [expr {$y + $outer_bus}]]
set lower_strip [expr {[lindex $rfn_bus 1] + $bus_space}]
set y [expr {$lower_strip + $tap_strip + $bus_space}]
set lop_low_bus [list $y [expr {$y + $outer_bus}]]
set row2_bottom [expr {[lindex $lop_low_bus 1] + $strip_gap}]
set row2_top [expr {$row2_bottom + $quad_finger_width}]
set lon_bus [list [expr {$row2_top + $strip_gap}] [expr {$row2_top + $middle_gap - $strip_gap}]]
set row1_bottom [expr {$row2_top + $middle_gap}]
set row1_top [expr {$row1_bottom + $quad_finger_width}]
set y [expr {$row1_top + $strip_gap}]
set lop_high_bus [list $y [expr {$y + $outer_bus}]]
set upper_strip [expr {[lindex $lop_high_bus 1] + $bus_space}]
set y [expr {$upper_strip + $tap_strip + $bus_space}]
set ifcp_bus [list $y [expr {$y + $if_bus}]]
set y [expr {[lindex $ifcp_bus 1] + $bus_space}]
set ifcn_bus [list $y [expr {$y + $if_bus}]]
set load_y [expr {[lindex $ifcn_bus 1] - [lindex $load_pad_low 3]}]
set vdd_bus [list [expr {$load_y + [lindex $load_pad_high 1]}] [expr {$load_y + [lindex $load_pad_high 3]}]]
set inner_top [expr {$load_y + $ly2 + $load_clearance}]
set cell_height [expr {$inner_top + $ring_width + $edge_margin}]

set row1_tracks [tracks $row1_bottom $quad_finger_width {TP IFCP IFCN}]
set row2_tracks [tracks $row2_bottom $quad_finger_width {TN IFCP IFCN}]
set vi_tracks [tracks $vi_bottom $vi_finger_width {VSS TP TN}]

# quad, ABBA BAAB in the upper row and its complement below
set row1_order {}
for {set group 0} {$group < $quad_fingers / 2} {incr group} {
    lappend row1_order {*}[expr {$group % 2 ? {B A A B} : {A B B A}}]
}
set row2_order [string map {A B B A} $row1_order]
quad_row $row1_order {A {M1 IFCP gilbert_core_quad_top} B {M2 IFCN gilbert_core_quad_bottom} source TP} \
    $row1_bottom $row1_tracks
quad_row $row2_order {A {M3 IFCP gilbert_core_quad_top} B {M4 IFCN gilbert_core_quad_bottom} source TN} \
    $row2_bottom $row2_tracks

# V-I pair, ABBA
set index 0
set numbers {}
foreach letter [lrepeat [expr {$vi_units / 4}] A B B A] {
    if {$letter eq "A"} {
        lassign {M5 TP gilbert_core_vi_bottom} device drain cell
    } else {
        lassign {M6 TN gilbert_core_vi_top} device drain cell
    }
    lassign [dict get $shape $cell diff] dx1 dy1
    set x [unit_x $index $vi_units $vi_pitch]
    place $cell ${device}_[dict incr numbers $device] $x [expr {$vi_bottom - $dy1}]
    if {$vi_unit == 2} {
        set nets [list VSS $drain VSS]
    } elseif {$index < $vi_units / 2} {
        set nets [list VSS $drain]
    } else {
        set nets [list $drain VSS]
    }
    foreach strip [dict get $shape $cell strips] net $nets {
        strip_via [expr {$x + $strip}] [dict get $vi_tracks $net]
    }
    incr index
}

# dummies
foreach side {-1 1} tag {left right} {
    set x [expr {$cx + $side * $quad_dummy_offset}]
    dummy gilbert_core_quad_top quad_dummy_${tag}_high $x $row1_bottom
    dummy gilbert_core_quad_bottom quad_dummy_${tag}_low $x $row2_bottom
    dummy gilbert_core_vi_dummy vi_dummy_$tag [expr {$cx + $side * $vi_dummy_offset}] $vi_bottom
}

# tracks
foreach row_tracks [list $row1_tracks $row2_tracks] {
    dict for {net span} $row_tracks {
        rect metal2 $quad_left [lindex $span 0] $quad_right [lindex $span 1]
    }
}
dict for {net span} $vi_tracks {
    lassign $span y1 y2
    if {$net eq "VSS"} {
        rect metal2 $edge_margin $y1 [expr {$cell_width - $edge_margin}] $y2
        via1 $edge_margin $y1 $inner_left $y2
        via1 $inner_right $y1 [expr {$cell_width - $edge_margin}] $y2
    } else {
        rect metal2 $vi_left $y1 $vi_right $y2
    }
}

# gate buses
set lop_strap [list [expr {$quad_right + $quad_pitch + 0.4}] [expr {$quad_right + $quad_pitch + 1.0}]]
set lon_pad [list [expr {[lindex $lop_strap 1] + 0.3}] [expr {[lindex $lop_strap 1] + 0.9}]]
set lon_pin [expr {([lindex $lon_bus 0] + [lindex $lon_bus 1]) / 2 - 0.3}]
lappend lon_pin [expr {$lon_pin + 0.6}]
bus $rfp_bus $vi_left $vi_right
bus $rfn_bus $vi_left $vi_right
bus $lop_low_bus $quad_left $quad_right
bus $lop_high_bus $quad_left $quad_right
bus $lon_bus $quad_left [lindex $lon_pad 1]

# LO on the right, RF on the left
foreach span [list $lop_high_bus $lop_low_bus] {
    lassign $span y1 y2
    via1 [expr {$quad_right - 0.5}] $y1 $quad_right $y2
    rect metal2 [expr {$quad_right - 0.5}] $y1 [lindex $lop_strap 1] $y2
}
rect metal2 [lindex $lop_strap 0] [lindex $lop_low_bus 0] [lindex $lop_strap 1] [lindex $lop_high_bus 1]
rect metal2 [lindex $lop_strap 0] [lindex $lop_high_bus 0] $cell_width [lindex $lop_high_bus 1]
via1 [lindex $lon_pad 0] [lindex $lon_pin 0] [lindex $lon_pad 1] [lindex $lon_pin 1]
rect metal2 [lindex $lon_pad 0] [lindex $lon_pin 0] $cell_width [lindex $lon_pin 1]
foreach span [list $rfp_bus $rfn_bus] {
    lassign $span y1 y2
    via1 $vi_left $y1 [expr {$vi_left + 0.5}] $y2
    rect metal2 0 $y1 [expr {$vi_left + 0.5}] $y2
}

# loads, a dummy segment at each end
set load_order [concat dummy [lrepeat $load_segments IFCP IFCN] dummy]
# narrow segments get a landing wider than their own contact, to hold a via1
set pad_half [expr {max(([lindex $load_pad_low 2] - [lindex $load_pad_low 0]) / 2, 0.2)}]
set index 0
set numbers {}
foreach net $load_order {
    set x [unit_x $index $load_count $load_pitch]
    set x1 [expr {$x - $pad_half}]
    set x2 [expr {$x + $pad_half}]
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
    } else {
        set device [expr {$net eq "IFCP" ? "RD1" : "RD2"}]
        set span [expr {$net eq "IFCP" ? $ifcp_bus : $ifcn_bus}]
        place gilbert_core_load ${device}_[dict incr numbers $device] $x $load_y
        rect metal1 $x1 [lindex $ifcp_bus 0] $x2 [expr {$load_y + [lindex $load_pad_low 3]}]
        via1 $x1 [lindex $span 0] $x2 [lindex $span 1]
        via1 $x1 [lindex $vdd_bus 0] $x2 [lindex $vdd_bus 1]
    }
    incr index
}

# straps on met3, inside both the quad and the V-I row
set slots {IFCP TP IFCN TN TN IFCP TP IFCN}
set slot_span [expr {min($quad_active, $vi_active)}]
set slot_pitch [expr {floor($slot_span / [llength $slots] * 100) / 100.0}]
set strap [expr {min($strap_width, $slot_pitch - 0.4)}]
if {$strap < 0.4} {
    puts stderr "gilbert_core: rows too narrow for the met3 straps"
    exit 1
}
set index 0
foreach net $slots {
    set x [unit_x $index [llength $slots] $slot_pitch]
    set x1 [expr {$x - $strap / 2}]
    set x2 [expr {$x + $strap / 2}]
    switch $net {
        IFCP {set stops [list $ifcp_bus [dict get $row1_tracks IFCP] [dict get $row2_tracks IFCP]]}
        IFCN {set stops [list $ifcn_bus [dict get $row1_tracks IFCN] [dict get $row2_tracks IFCN]]}
        TP {set stops [list [dict get $row1_tracks TP] [dict get $vi_tracks TP]]}
        TN {set stops [list [dict get $row2_tracks TN] [dict get $vi_tracks TN]]}
    }
    rect metal3 $x1 [lindex $stops end 0] $x2 [lindex $stops 0 1]
    foreach span $stops {
        via2 $x1 [lindex $span 0] $x2 [lindex $span 1]
    }
    incr index
}

set if_offset [expr {max([unit_x [expr {$load_count - 1}] $load_count $load_pitch] - $cx, \
    $slot_span / 2 + 0.3 + $strap_width / 2)}]
set if_left [expr {$cx - $if_offset}]
set if_right [expr {$cx + $if_offset}]
set if_reach [expr {$if_offset + $strap_width / 2}]
foreach span [list $ifcp_bus $ifcn_bus] {
    rect metal2 [expr {$cx - $if_reach}] [lindex $span 0] [expr {$cx + $if_reach}] [lindex $span 1]
}
rect metal2 0 [lindex $vdd_bus 0] $cell_width [lindex $vdd_bus 1]

# IF outputs rise over the dummy segments, or beside narrow loads
foreach span [list $ifcp_bus $ifcn_bus] x [list $if_left $if_right] {
    set x1 [expr {$x - $strap_width / 2}]
    set x2 [expr {$x + $strap_width / 2}]
    via2 $x1 [lindex $span 0] $x2 [lindex $span 1]
    rect metal3 $x1 [lindex $span 0] $x2 $cell_height
}

ring $edge_margin $edge_margin [expr {$cell_width - $edge_margin}] \
    [expr {$cell_height - $edge_margin}] $ring_width
tap_strip $lower_strip [expr {$lower_strip + $tap_strip}]
tap_strip $upper_strip [expr {$upper_strip + $tap_strip}]

# pins
set depth [expr {$edge_margin + $ring_width}]
set top_pin [expr {$cell_height - $depth}]
set right_pin [expr {$cell_width - $depth}]
set half_strap [expr {$strap_width / 2}]
pin IFCP metal3 [expr {$if_left - $half_strap}] $top_pin [expr {$if_left + $half_strap}] $cell_height 1
pin IFCN metal3 [expr {$if_right - $half_strap}] $top_pin [expr {$if_right + $half_strap}] $cell_height 2
pin LOP metal2 $right_pin [lindex $lop_high_bus 0] $cell_width [lindex $lop_high_bus 1] 3
pin LON metal2 $right_pin [lindex $lon_pin 0] $cell_width [lindex $lon_pin 1] 4
pin RFP metal2 0 [lindex $rfp_bus 0] $depth [lindex $rfp_bus 1] 5
pin RFN metal2 0 [lindex $rfn_bus 0] $depth [lindex $rfn_bus 1] 6
pin VDD metal2 0 [lindex $vdd_bus 0] $depth [lindex $vdd_bus 1] 7 power
pin VSS metal1 [expr {$cx - 0.4}] $edge_margin [expr {$cx + 0.4}] $depth 8 ground

# output, the GDS renamed into place only when complete
file mkdir $out_dir
set here [pwd]
cd $out_dir
foreach cell [concat [cellname list children gilbert_core] gilbert_core] {
    load $cell
    save $cell
}
select top cell
gds write gilbert_core.partial.gds
file rename -force gilbert_core.partial.gds gilbert_core.gds
cd $here
puts [format "gilbert_core: %.3f x %.3f um" $cell_width $cell_height]
quit -noprompt
