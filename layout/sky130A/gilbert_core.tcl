set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set outDir [file join $root build sky130A]

# sizes from cocmix size
if {[catch {
    lappend auto_path $root
    package require cocmix
    set spec [::cocmix::spec::load $root [file join $root specs sky130A.tcl]]
    set kit [::cocmix::kit::load $root sky130A]
    set sized [::cocmix::size::read $kit $spec specs/sky130A.tcl]
    set sizes [dict get $sized sizes]
} message]} {
    puts stderr "gilbert_core: $message"
    exit 1
}
set quadFingers [dict get $sizes XM1 nf]
set quadFingerWidth [expr {[dict get $sizes XM1 w] / $quadFingers}]
set quadLength [dict get $sizes XM1 l]
set viFingers [dict get $sizes XM5 nf]
set viFingerWidth [expr {[dict get $sizes XM5 w] / $viFingers}]
set viLength [dict get $sizes XM5 l]
set loadWidth [dict get $sizes XRD1 w]
set loadLength [dict get $sizes XRD1 l]
set loadSegments [dict get $sizes XRD1 count]

# design rules
set contactWidth 0.17      ;# licon.1, ct.1 (magic draws licon and mcon at cut size)
set contactSpace 0.21      ;# mcon.2 (0.19) with a margin, as magic flags two strip mcon columns at exactly 0.19
set mconEnclosure 0.03     ;# m1.4, met1 past mcon
set via1Width 0.26         ;# via.1a plus via.4a on both sides, magic's via1
set via1Enclosure 0.06     ;# via.5a, m2.5 (met1 and met2 past magic's via1)
set via2Width 0.28         ;# via2.1a plus via2.4 on both sides, magic's via2
set via2Enclosure 0.06     ;# via2.5, m3.4 (met2 and met3 past magic's via2)
set via3Width 0.32         ;# via3.1 plus via3.4 on both sides, magic's via3
set metal3Space 0.3        ;# m3.2
set metal3Area 0.24        ;# m3.6
set unitSpace 0.27         ;# difftap.3, diffusion to diffusion
set trackLimit 2.9         ;# m1.3ab, m2.3ab (huge metal from 3 um)
set ringContactInset 0.23  ;# licon.7, m1.5 (contacts within the ring tap and met1)
set ringLiInset 0.1        ;# li within the ring tap
set tapContactInset 0.1    ;# li.5 at the strip ends
set tapLiInset 0.05        ;# li within the strip tap
set stripLanding 0.29      ;# met1 under a strip via1
set allContactLength 0.26  ;# min_allc of the nfet_01v8 generator
set stripWidth [expr {$contactWidth + 2 * $mconEnclosure}]
set strapMin [expr {$via2Width + 2 * $via2Enclosure}]
set padLanding [expr {$via1Width + 2 * $via1Enclosure}]

# the ring implant overhangs its tap by edgeMargin (psd.5b), and the pins run out to that outline
set edgeMargin 0.125

# floorplan
set ringWidth 0.8
set ringClearance 0.5
set busSpace 0.3
set centerGap 0.4
set trackSpace 0.2
# TP and TN tracks of 0.49 um (weight 2.5) lost the via2 cuts of their straps and failed LVS
set trackWeights {IFCN 4 TN 3 VSS 5 TP 3 IFCP 4}
set rfnBus 0.8
set rfpBus 0.8
set rfpClearance 0.2
set loBus 0.4
set loClearance 0.15
set rowSpace 0.3
set ifBus 1.2
set strapWidth 0.8
set columnWidth 0.8
set columnSpace 0.3
set sideColumn 2.4
set loadSpace 0.48
set loadClearance 0.8
set loadLanding 0.4
set tapStrip 0.5
set tapInset 0.4
set linkWidth 0.5
set vssPinWidth 0.8
set gridSteps 100          ;# pitches on a 10 nm grid
set probe 0.01             ;# pad search starts this far past the diffusion

# every V-I finger shares its drain diffusion with one quad finger, so the counts must pair up
if {$quadFingers % 2 || $viFingers != 2 * $quadFingers} {
    puts stderr "gilbert_core: quad_fingers must be even and vi_fingers twice quad_fingers"
    exit 1
}
# below 0.26 um the generator alternates the gate contacts of a multi-finger device, which the
# quad pairs need and the V-I pairs, contacted at both ends, must not have
if {$viLength < $allContactLength || $quadLength >= $allContactLength} {
    puts stderr "gilbert_core: the V-I length must be at least $allContactLength um and the quad length below it"
    exit 1
}

# magic internal units, 5 nm with the sky130A rc file
proc internal {microns} {
    return [expr {round($microns * 200)}]
}

proc microns {value} {
    return [expr {$value / double([internal 1])}]
}

proc snap_up {value steps} {
    return [expr {ceil($value * $steps - 1e-6) / double($steps)}]
}

proc snap_down {value steps} {
    return [expr {floor($value * $steps + 1e-6) / double($steps)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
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

# generated geometry: diffusion, strip centres, and the met1 gate pads above and below the
# diffusion, split at x = 0 for a cell with a pad on each finger
proc describe {cell fingers contactWidth probe {split 0}} {
    set bbox [bounds $cell]
    lassign $bbox x1 y1 x2 y2
    lassign [extent $cell ndiff $bbox] dx1 dy1 dx2 dy2
    set found [dict create bbox $bbox diff [list $dx1 $dy1 $dx2 $dy2]]
    foreach side {top bottom} area [list [list $x1 [expr {$dy2 + $probe}] $x2 $y2] \
            [list $x1 $y1 $x2 [expr {$dy1 - $probe}]]] {
        lassign $area ax1 ay1 ax2 ay2
        if {$split} {
            dict set found $side [list [extent $cell metal1 [list $ax1 $ay1 -$probe $ay2]] \
                [extent $cell metal1 [list $probe $ay1 $ax2 $ay2]]]
        } elseif {![catch {extent $cell metal1 $area} pad] && [llength $pad] == 4 && [lindex $pad 2] > [lindex $pad 0]} {
            dict set found $side $pad
        }
    }
    dict set found pad [expr {[dict exists $found top] ? [dict get $found top] : [dict get $found bottom]}]
    lassign [extent $cell ndiffc $bbox] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - $contactWidth) / $fingers}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$cx1 + $contactWidth / 2 + $k * $pitch}]
    }
    dict set found strips $strips
    return $found
}

proc unit_x {center index count pitch} {
    return [expr {$center + ($index - ($count - 1) / 2.0) * $pitch}]
}

proc place {shape cell name x y {flip 0}} {
    lassign [dict get $shape $cell bbox] x1 y1
    set x [internal [expr {$x + $x1}]]
    set y [internal [expr {$y + $y1}]]
    box values $x $y $x $y
    getcell $cell
    identify $name
    if {$flip} {
        sideways
    }
}

proc via1 {x1 y1 x2 y2 enclosure} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]
}

proc via2 {x1 y1 x2 y2 enclosure} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]
}

# one cut of each named via, centred at x y, on square landings of the given size
proc stack {x y size cuts widths} {
    set half [expr {$size / 2}]
    foreach cut $cuts {
        set below [dict get {via1 metal1 via2 metal2 via3 metal3} $cut]
        set above [dict get {via1 metal2 via2 metal3 via3 metal4} $cut]
        set inner [expr {[dict get $widths $cut] / 2}]
        rect $below [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect $above [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect $cut [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    }
}

# the generated strips are 0.23 um wide, too narrow to enclose a via1
proc strip_via {x span via} {
    lassign $span y1 y2
    set landing [expr {[dict get $via landing] / 2}]
    set cut [expr {[dict get $via width] / 2}]
    set enclosure [dict get $via enclosure]
    rect metal1 [expr {$x - $landing}] $y1 [expr {$x + $landing}] $y2
    rect via1 [expr {$x - $cut}] [expr {$y1 + $enclosure}] [expr {$x + $cut}] [expr {$y2 - $enclosure}]
}

# tracks share the height by weight, and stay under 3 um so that the wide-metal spacing never applies
proc tracks {bottom height weights space limit steps} {
    set total 0
    dict for {net weight} $weights {
        set total [expr {$total + $weight}]
    }
    set free [expr {$height - ([dict size $weights] - 1) * $space}]
    set found [dict create]
    dict for {net weight} $weights {
        set size [snap_down [expr {min($limit, $free * $weight / $total)}] $steps]
        dict set found $net [list $bottom [expr {$bottom + $size}]]
        set bottom [expr {$bottom + $size + $space}]
    }
    return $found
}

# a plate ties the dummy's strips and gate pad, and a narrow link to the ring keeps the
# met1 below the 3 um wide-metal size
proc dummy {shape cell name x bottom core stripWidth linkWidth} {
    lassign [dict get $shape $cell diff] dx1 dy1 dx2 dy2
    lassign [dict get $shape $cell pad] px1 py1 px2 py2
    set strips [dict get $shape $cell strips]
    place $shape $cell $name $x [expr {$bottom - $dy1}]
    set y1 $bottom
    set y2 [expr {$bottom + $dy2 - $dy1}]
    if {$py1 > $dy2} {
        set y2 [expr {$bottom - $dy1 + $py2}]
    } else {
        set y1 [expr {$bottom - $dy1 + $py1}]
    }
    rect metal1 [expr {$x + [lindex $strips 0] - $stripWidth / 2}] $y1 \
        [expr {$x + [lindex $strips end] + $stripWidth / 2}] $y2
    set middle [expr {$bottom + ($dy2 - $dy1) / 2}]
    set low [expr {$middle - $linkWidth / 2}]
    set high [expr {$middle + $linkWidth / 2}]
    if {$x < [dict get $core center]} {
        rect metal1 [dict get $core left] $low $x $high
    } else {
        rect metal1 $x $low [dict get $core right] $high
    }
}

proc ring {x1 y1 x2 y2 width insets} {
    foreach {layer inset} $insets {
        set depth [expr {$width - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $depth}]
        rect $layer [expr {$x1 + $inset}] [expr {$y2 - $depth}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $depth}] [expr {$y2 - $inset}]
        rect $layer [expr {$x2 - $depth}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# inner strips keep every n-diffusion within the latch-up distance of a tap
proc tap_strip {y1 y2 core inset contactWidth liInset contactInset} {
    set left [dict get $core left]
    set right [dict get $core right]
    set x1 [expr {$left + $inset}]
    set x2 [expr {$right - $inset}]
    set contact [expr {($y2 - $y1 - $contactWidth) / 2}]
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 [expr {$y1 + $liInset}] $x2 [expr {$y2 - $liInset}]
    foreach layer {psubdiffcont viali} {
        rect $layer [expr {$x1 + $contactInset}] [expr {$y1 + $contact}] \
            [expr {$x2 - $contactInset}] [expr {$y2 - $contact}]
    }
    rect metal1 $left $y1 $right $y2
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
generate gilbert_core_quad_dummy sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $quadFingerWidth l $quadLength nf 1 topc 1 botc 0]]
generate gilbert_core_quad_pair sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $quadFingerWidth l $quadLength nf 2 topc 1 botc 1]]
generate gilbert_core_vi_pair sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $viFingerWidth l $viLength nf 2 topc 1 botc 1]]
set loadModel sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $loadWidth]]
generate gilbert_core_load $loadModel \
    [dict merge $common [list w $loadWidth l $loadLength nx 1]]

set shape [dict create]
dict set shape gilbert_core_quad_dummy [describe gilbert_core_quad_dummy 1 $contactWidth $probe]
dict set shape gilbert_core_quad_pair [describe gilbert_core_quad_pair 2 $contactWidth $probe]
dict set shape gilbert_core_vi_pair [describe gilbert_core_vi_pair 2 $contactWidth $probe 1]
set viContacts [extent gilbert_core_vi_pair ndiffc [dict get $shape gilbert_core_vi_pair bbox]]
set loadBbox [bounds gilbert_core_load]
lassign $loadBbox lx1 ly1 lx2 ly2
set loadPadLow [extent gilbert_core_load metal1 [list $lx1 $ly1 $lx2 0]]
set loadPadHigh [extent gilbert_core_load metal1 [list $lx1 0 $lx2 $ly2]]
dict set shape gilbert_core_load [dict create bbox $loadBbox]

cellname create gilbert_core
load gilbert_core
cellname delete gilbert_core_parts

# row pitch, quad and V-I pairs alternating
# a quad pair and its V-I neighbour share the drain diffusion of the V-I finger. The two strips keep
# their contact spacing, and the diffusion, li and met1 between them are filled, so Magic's rc
# extraction joins the V-I drain to the quad source through diffusion instead of two licon rows.
lassign [dict get $shape gilbert_core_quad_pair diff] qx1 qy1 qx2 qy2
lassign [dict get $shape gilbert_core_vi_pair diff] vx1 vy1 vx2 vy2
lassign [dict get $shape gilbert_core_quad_dummy diff] ux1 uy1 ux2 uy2
set quadStrips [dict get $shape gilbert_core_quad_pair strips]
set viStrips [dict get $shape gilbert_core_vi_pair strips]
set quadEnclosure [expr {$qx2 - [lindex $quadStrips end] - $contactWidth / 2}]
set viEnclosure [expr {[lindex $viStrips 0] - $contactWidth / 2 - $vx1}]
set bridgeGap [snap_up [expr {max(0.0, $contactSpace - $quadEnclosure - $viEnclosure)}] $gridSteps]
set quadToVi [expr {$qx2 + $bridgeGap - $vx1}]
set period [expr {$quadToVi + $vx2 + $bridgeGap - $qx1}]
set pairs [expr {$quadFingers / 2}]
if {$pairs < 5} {
    puts stderr "gilbert_core: at least 10 quad fingers are needed for the strap slots"
    exit 1
}
set viOffsets {}
set quadOffsets {}
for {set j 0} {$j < $pairs} {incr j} {
    set offset [expr {-($centerGap / 2 + $vx2 + ($pairs - 1 - $j) * $period)}]
    lappend viOffsets $offset
    lappend quadOffsets [expr {$offset - $quadToVi}]
}
set rowHalf [expr {-([lindex $quadOffsets 0] + $qx1)}]
set dummyOffset [expr {$rowHalf + $unitSpace - $ux1}]
set dummyOuter [expr {$rowHalf + $unitSpace + $ux2 - $ux1}]

# band offsets from the row centre, outwards from the gate pads
set vNear [dict create]
set qNear [dict create]
foreach side {top bottom} sign {1 -1} {
    lassign [lindex [dict get $shape gilbert_core_vi_pair $side] 0] - py1 - py2
    dict set vNear $side [expr {$sign > 0 ? $py1 : -$py2}]
    lassign [dict get $shape gilbert_core_quad_pair $side] - py1 - py2
    dict set qNear $side [expr {$sign > 0 ? $py1 : -$py2}]
}
set near [expr {max([dict get $vNear top], [dict get $vNear bottom])}]
set metal3Landing [snap_up [expr {max($padLanding, $metal3Area / $padLanding)}] $gridSteps]
set rfnSpan [list $near [expr {$near + $rfnBus}]]
set rfpLow [expr {$near + $padLanding + $rfpClearance}]
set rfpSpan [list $rfpLow [expr {$rfpLow + $rfpBus}]]
set loLow [expr {$rfpLow + $rfpBus + $loClearance}]
set loSpan [list $loLow [expr {$loLow + $loBus}]]
set bandTop [lindex $loSpan 1]

set loadCount [expr {2 * $loadSegments + 2}]
set loadPitch [snap_up [expr {$lx2 - $lx1 + $loadSpace}] $gridSteps]

set half [expr {max($dummyOuter + $sideColumn, (($loadCount - 1) * $loadPitch + $lx2 - $lx1) / 2 + $loadClearance)}]
set half [snap_up $half $gridSteps]
set innerLeft [expr {$edgeMargin + $ringWidth}]
set cx [expr {$innerLeft + $half}]
set innerRight [expr {$cx + $half}]
set cellWidth [expr {2 * $cx}]
set core [dict create left $innerLeft center $cx right $innerRight]
set rowLeft [expr {$cx - $rowHalf}]
set rowRight [expr {$cx + $rowHalf}]

# side columns, RF on the left and LO on the right
set rfnColumn [list [expr {$innerLeft + $columnSpace}] [expr {$innerLeft + $columnSpace + $columnWidth}]]
set rfpColumn [list [expr {[lindex $rfnColumn 1] + $columnSpace}] [expr {[lindex $rfnColumn 1] + $columnSpace + $columnWidth}]]
set lopColumn [list [expr {$innerRight - $columnSpace - $columnWidth}] [expr {$innerRight - $columnSpace}]]
set lonColumn [list [expr {[lindex $lopColumn 0] - $columnSpace - $columnWidth}] [expr {[lindex $lopColumn 0] - $columnSpace}]]

# heights, bottom up
set row2Center [expr {$innerLeft + $ringClearance + $bandTop}]
set row1Center [expr {$row2Center + 2 * $bandTop + $rowSpace}]
set upperStrip [expr {$row1Center + $bandTop + $busSpace}]
set y [expr {$upperStrip + $tapStrip + $busSpace}]
set ifcpBus [list $y [expr {$y + $ifBus}]]
set y [expr {[lindex $ifcpBus 1] + $busSpace}]
set ifcnBus [list $y [expr {$y + $ifBus}]]
set loadY [expr {[lindex $ifcnBus 1] - [lindex $loadPadLow 3]}]
set vddBus [list [expr {$loadY + [lindex $loadPadHigh 1]}] [expr {$loadY + [lindex $loadPadHigh 3]}]]
set innerTop [expr {$loadY + $ly2 + $loadClearance}]
set cellHeight [expr {$innerTop + $ringWidth + $edgeMargin}]

set stripVia [dict create landing $stripLanding width $via1Width enclosure $via1Enclosure]
set cuts [dict create via1 $via1Width via2 $via2Width via3 $via3Width]
set swap {TP TN TN TP IFCP IFCN IFCN IFCP RFP RFN RFN RFP LOP LOP LON LON VSS VSS}

# half row from the outside in, as {kind offset strip-nets gate-nets}
proc half_row {quadOffsets viOffsets} {
    set items {}
    foreach quad $quadOffsets vi $viOffsets {
        set even [expr {[llength $items] % 4 == 0}]
        set drain [expr {$even ? "IFCP" : "IFCN"}]
        set gates [expr {$even ? {LOP LON} : {LON LOP}}]
        lappend items [list quad $quad [list TP $drain TN] $gates] [list vi $vi {TN VSS TP} {RFN RFP}]
    }
    return $items
}

# the other half is the mirror image with P and N exchanged
proc mirrored {items swap} {
    lreverse [lmap item $items {
        lassign $item kind offset strips gates
        list $kind [expr {-$offset}] [string map $swap [lreverse $strips]] [string map $swap [lreverse $gates]]
    }]
}

set leftHalf [half_row $quadOffsets $viOffsets]
set rowItems [concat $leftHalf [mirrored $leftHalf $swap]]

proc side_y {center sign offset} {
    return [expr {$center + $sign * $offset}]
}

proc bridge {xLeft xRight diffLeft diffRight span contacts stripWidth contactWidth} {
    lassign $span y1 y2
    lassign $contacts c1 c2
    rect ndiff $diffLeft $y1 $diffRight $y2
    rect locali [expr {$xLeft + $contactWidth / 2}] $c1 [expr {$xRight - $contactWidth / 2}] $c2
    rect metal1 [expr {$xLeft + $stripWidth / 2}] $y1 [expr {$xRight - $stripWidth / 2}] $y2
}

set rowTracks [dict create]
set busSpans [dict create]
set index 0
foreach center [list $row1Center $row2Center] rowSwap {0 1} {
    set items [expr {$rowSwap ? [lmap item $rowItems {string map $swap $item}] : $rowItems}]
    set trackSet [tracks [expr {$center + $vy1}] [expr {$vy2 - $vy1}] $trackWeights $trackSpace $trackLimit $gridSteps]
    dict set rowTracks $center $trackSet
    set viSpan [list [expr {$center + $vy1}] [expr {$center + $vy2}]]
    set contactSpan [list [expr {$center + [lindex $viContacts 1]}] [expr {$center + [lindex $viContacts 3]}]]

    # devices and strips
    set previous {}
    foreach item $items {
        lassign $item kind offset strips gates
        set x [expr {$cx + $offset}]
        if {$kind eq "quad"} {
            set flip [expr {[lindex $gates 0] eq "LOP"}]
            place $shape gilbert_core_quad_pair quad_[incr index] $x $center $flip
            set cellStrips $quadStrips
            set diff [list [expr {$x + $qx1}] [expr {$x + $qx2}]]
        } else {
            set flip 0
            place $shape gilbert_core_vi_pair vi_[incr index] $x $center
            set cellStrips $viStrips
            set diff [list [expr {$x + $vx1}] [expr {$x + $vx2}]]
        }
        set xs [lmap strip $cellStrips {expr {$x + $strip}}]
        strip_via [lindex $xs 1] [dict get $trackSet [lindex $strips 1]] $stripVia
        if {[llength $previous]} {
            lassign $previous prevX prevDiff prevNet
            if {$prevNet eq [lindex $strips 0] && [lindex $diff 0] - $prevDiff < $unitSpace} {
                bridge $prevX [lindex $xs 0] $prevDiff [lindex $diff 0] $viSpan $contactSpan $stripWidth $contactWidth
                strip_via [expr {($prevX + [lindex $xs 0]) / 2}] [dict get $trackSet $prevNet] $stripVia
            } else {
                strip_via $prevX [dict get $trackSet $prevNet] $stripVia
                strip_via [lindex $xs 0] [dict get $trackSet [lindex $strips 0]] $stripVia
            }
        } else {
            strip_via [lindex $xs 0] [dict get $trackSet [lindex $strips 0]] $stripVia
        }
        set previous [list [lindex $xs 2] [lindex $diff 1] [lindex $strips 2]]

        # gate pads: quad LOP above and LON below, V-I both ends
        foreach side {top bottom} sign {1 -1} {
            if {$kind eq "quad"} {
                lassign [dict get $shape gilbert_core_quad_pair $side] px1 - px2
                if {$flip} {
                    lassign [list [expr {-$px2}] [expr {-$px1}]] px1 px2
                }
                set loStart [side_y $center $sign [dict get $qNear $side]]
                rect metal1 [expr {$x + $px1}] $loStart [expr {$x + $px2}] [side_y $center $sign [lindex $loSpan 0]]
                continue
            }
            foreach pad [dict get $shape gilbert_core_vi_pair $side] net $gates {
                lassign $pad px1 - px2
                set padX [expr {$x + ($px1 + $px2) / 2}]
                set padY [side_y $center $sign [expr {[dict get $vNear $side] + $padLanding / 2}]]
                set low [side_y $center $sign [dict get $vNear $side]]
                set halfLanding [expr {$padLanding / 2}]
                if {$net eq "RFP"} {
                    stack $padX $padY $padLanding via1 $cuts
                    rect metal2 [expr {$padX - $halfLanding}] $low [expr {$padX + $halfLanding}] \
                        [side_y $center $sign [lindex $rfpSpan 0]]
                } else {
                    stack $padX $padY $padLanding {via1 via2 via3} $cuts
                    rect metal3 [expr {$padX - $halfLanding}] $low [expr {$padX + $halfLanding}] \
                        [side_y $center $sign [expr {[dict get $vNear $side] + $metal3Landing}]]
                }
            }
        }
    }
    strip_via [lindex $previous 0] [dict get $trackSet [lindex $previous 2]] $stripVia

    # gate buses
    foreach side {top bottom} sign {1 -1} lo {LOP LON} {
        set rfn [lmap offset $rfnSpan {side_y $center $sign $offset}]
        set rfp [lmap offset $rfpSpan {side_y $center $sign $offset}]
        set loY [lmap offset $loSpan {side_y $center $sign $offset}]
        rect metal4 [lindex $rfnColumn 0] [lindex $rfn 0] $rowRight [lindex $rfn 1]
        rect metal2 [lindex $rfpColumn 0] [lindex $rfp 0] $rowRight [lindex $rfp 1]
        set column [expr {$lo eq "LOP" ? $lopColumn : $lonColumn}]
        rect metal1 $rowLeft [lindex $loY 0] [lindex $column 1] [lindex $loY 1]
        dict lappend busSpans RFN $rfn
        dict lappend busSpans RFP $rfp
        dict lappend busSpans $lo $loY
    }

    # dummies
    foreach sign {-1 1} tag {left right} {
        dummy $shape gilbert_core_quad_dummy dummy_${tag}_$index [expr {$cx + $sign * $dummyOffset}] \
            [expr {$center + $qy1}] $core $stripWidth $linkWidth
    }

    # tracks, VSS out to the ring on both sides
    dict for {net span} $trackSet {
        lassign $span y1 y2
        if {$net eq "VSS"} {
            rect metal2 $edgeMargin $y1 [expr {$cellWidth - $edgeMargin}] $y2
            via1 $edgeMargin $y1 $innerLeft $y2 $via1Enclosure
            via1 $innerRight $y1 [expr {$cellWidth - $edgeMargin}] $y2 $via1Enclosure
        } else {
            rect metal2 $rowLeft $y1 $rowRight $y2
        }
    }
}

# side columns
proc span_of {spans} {
    set low [lindex $spans 0 0]
    set high $low
    foreach span $spans {
        foreach y $span {
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
    }
    list $low $high
}

lassign $rfnColumn x1 x2
rect metal4 $x1 [lindex [span_of [dict get $busSpans RFN]] 0] $x2 [lindex [span_of [dict get $busSpans RFN]] 1]
lassign $rfpColumn x1 x2
rect metal3 $x1 [lindex [span_of [dict get $busSpans RFP]] 0] $x2 [lindex [span_of [dict get $busSpans RFP]] 1]
foreach span [dict get $busSpans RFP] {
    lassign $span y1 y2
    via2 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}] $via2Enclosure
}
foreach net {LOP LON} column [list $lopColumn $lonColumn] {
    lassign $column x1 x2
    lassign [span_of [dict get $busSpans $net]] y1 y2
    rect metal3 $x1 $y1 $x2 $y2
    foreach span [dict get $busSpans $net] {
        lassign $span y1 y2
        set low [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        via1 $x1 $low $x2 $high $via1Enclosure
        via2 $x1 $low $x2 $high $via2Enclosure
    }
}

# met3 straps over the quad pairs, P and N mirrored about the centre
# the innermost five slots carry one net each, and any further ones repeat the signal nets
set slotNets {}
for {set j 0} {$j < $pairs} {incr j} {
    set inner [expr {$j - ($pairs - 5)}]
    lappend slotNets [lindex {IFCP TP IFCN TN VSS} [expr {$inner >= 0 ? $inner : $j % 4}]]
}
set slotX [lmap offset $quadOffsets {expr {$cx + $offset}}]
set slots [concat [lmap x $slotX net $slotNets {list $x $net}] \
    [lreverse [lmap x $slotX net $slotNets {list [expr {2 * $cx - $x}] [string map $swap $net]}]]]
set ringSpan [list $edgeMargin $innerLeft]
set vssReach {}
foreach slot $slots {
    lassign $slot x net
    set x1 [expr {$x - $strapWidth / 2}]
    set x2 [expr {$x + $strapWidth / 2}]
    set stops [list [dict get $rowTracks $row1Center $net] [dict get $rowTracks $row2Center $net]]
    switch $net {
        IFCP {lappend stops $ifcpBus}
        IFCN {lappend stops $ifcnBus}
        VSS {
            lappend stops $ringSpan
            lappend vssReach $x1 $x2
        }
    }
    lassign [span_of $stops] y1 y2
    rect metal3 $x1 $y1 $x2 $y2
    foreach span $stops {
        via2 $x1 [lindex $span 0] $x2 [lindex $span 1] $via2Enclosure
    }
}
# the VSS straps land on the bottom ring by the pin
set vssReach [lsort -real $vssReach]
via1 [lindex $vssReach 0] [lindex $ringSpan 0] [lindex $vssReach end] [lindex $ringSpan 1] $via1Enclosure

# loads between dummy segments
set loadOrder [concat dummy [lrepeat $loadSegments IFCP IFCN] dummy]
# narrow segments get a landing wider than their own contact, to hold a via1
set padHalf [expr {max(([lindex $loadPadLow 2] - [lindex $loadPadLow 0]) / 2, $loadLanding / 2)}]
set index 0
set numbers {}
foreach net $loadOrder {
    set x [unit_x $cx $index $loadCount $loadPitch]
    set x1 [expr {$x - $padHalf}]
    set x2 [expr {$x + $padHalf}]
    if {$net eq "dummy"} {
        place $shape gilbert_core_load load_dummy_$index $x $loadY
        foreach pad [list $loadPadLow $loadPadHigh] {
            set y1 [expr {$loadY + [lindex $pad 1]}]
            set y2 [expr {$loadY + [lindex $pad 3]}]
            if {$x < $cx} {
                rect metal1 $innerLeft $y1 $x2 $y2
            } else {
                rect metal1 $x1 $y1 $innerRight $y2
            }
        }
    } else {
        set device [expr {$net eq "IFCP" ? "RD1" : "RD2"}]
        set span [expr {$net eq "IFCP" ? $ifcpBus : $ifcnBus}]
        place $shape gilbert_core_load ${device}_[dict incr numbers $device] $x $loadY
        rect metal1 $x1 [lindex $ifcpBus 0] $x2 [expr {$loadY + [lindex $loadPadLow 3]}]
        via1 $x1 [lindex $span 0] $x2 [lindex $span 1] $via1Enclosure
        via1 $x1 [lindex $vddBus 0] $x2 [lindex $vddBus 1] $via1Enclosure
    }
    incr index
}

# IF buses and the VDD bus
set slotHalf [expr {-[lindex $quadOffsets 0] + $strapWidth / 2}]
set ifOffset [expr {max([unit_x $cx [expr {$loadCount - 1}] $loadCount $loadPitch] - $cx, \
    $slotHalf + $metal3Space + $strapWidth / 2)}]
set ifLeft [expr {$cx - $ifOffset}]
set ifRight [expr {$cx + $ifOffset}]
set ifReach [expr {$ifOffset + $strapWidth / 2}]
foreach span [list $ifcpBus $ifcnBus] {
    rect metal2 [expr {$cx - $ifReach}] [lindex $span 0] [expr {$cx + $ifReach}] [lindex $span 1]
}
rect metal2 0 [lindex $vddBus 0] $cellWidth [lindex $vddBus 1]

# IF outputs on met3
foreach span [list $ifcpBus $ifcnBus] x [list $ifLeft $ifRight] {
    set x1 [expr {$x - $strapWidth / 2}]
    set x2 [expr {$x + $strapWidth / 2}]
    via2 $x1 [lindex $span 0] $x2 [lindex $span 1] $via2Enclosure
    rect metal3 $x1 [lindex $span 0] $x2 $cellHeight
}

# substrate ties
ring $edgeMargin $edgeMargin [expr {$cellWidth - $edgeMargin}] [expr {$cellHeight - $edgeMargin}] $ringWidth \
    [list psubdiff 0 locali $ringLiInset psubdiffcont $ringContactInset viali $ringContactInset metal1 0]
tap_strip $upperStrip [expr {$upperStrip + $tapStrip}] $core $tapInset $contactWidth $tapLiInset $tapContactInset

# pins, RF from the row 2 buses and LO from the row 1 buses
# RFN leaves on its own met4 bus so that neither RF pin passes a via
set depth [expr {$edgeMargin + $ringWidth}]
set topPin [expr {$cellHeight - $depth}]
set rightPin [expr {$cellWidth - $depth}]
set halfStrap [expr {$strapWidth / 2}]
lassign [lsort -real [lindex [dict get $busSpans RFP] 2]] rfpLow rfpHigh
rect metal2 0 $rfpLow [lindex $rfpColumn 1] $rfpHigh
lassign [lsort -real [lindex [dict get $busSpans RFN] 3]] rfnLow rfnHigh
rect metal4 0 $rfnLow [lindex $rfnColumn 1] $rfnHigh
lassign [lsort -real [lindex [dict get $busSpans LOP] 0]] lopLow lopHigh
rect metal2 [lindex $lopColumn 0] $lopLow $cellWidth $lopHigh
lassign [lsort -real [lindex [dict get $busSpans LON] 0]] lonLow lonHigh
rect metal2 [lindex $lonColumn 0] $lonLow $cellWidth $lonHigh

pin IFCP metal3 [expr {$ifLeft - $halfStrap}] $topPin [expr {$ifLeft + $halfStrap}] $cellHeight 1
pin IFCN metal3 [expr {$ifRight - $halfStrap}] $topPin [expr {$ifRight + $halfStrap}] $cellHeight 2
pin LOP metal2 $rightPin $lopLow $cellWidth $lopHigh 3
pin LON metal2 $rightPin $lonLow $cellWidth $lonHigh 4
pin RFP metal2 0 $rfpLow $depth $rfpHigh 5
pin RFN metal4 0 $rfnLow $depth $rfnHigh 6
pin VDD metal2 0 [lindex $vddBus 0] $depth [lindex $vddBus 1] 7 power
pin VSS metal1 [expr {$cx - $vssPinWidth / 2}] $edgeMargin [expr {$cx + $vssPinWidth / 2}] $depth 8 ground

# GDS written, then renamed
file mkdir $outDir
set here [pwd]
cd $outDir
foreach cell [concat [cellname list children gilbert_core] gilbert_core] {
    load $cell
    save $cell
}
select top cell
gds write gilbert_core.partial.gds
file rename -force gilbert_core.partial.gds gilbert_core.gds
cd $here
puts [format "gilbert_core: %.3f x %.3f um" $cellWidth $cellHeight]
quit -noprompt
