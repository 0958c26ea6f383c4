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
set mconEnclosure 0.03     ;# m1.4, met1 past mcon
set via1Width 0.26         ;# via.1a plus via.4a on both sides, magic's via1
set via1Enclosure 0.06     ;# via.5a, m2.5 (met1 and met2 past magic's via1)
set via2Width 0.28         ;# via2.1a plus via2.4 on both sides, magic's via2
set via2Enclosure 0.06     ;# via2.5, m3.4 (met2 and met3 past magic's via2)
set metal3Space 0.3        ;# m3.2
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

# the ring implant overhangs its tap by edgeMargin (psd.5b), and the pins run out to that outline
set edgeMargin 0.125

# floorplan
set ringWidth 0.8
set ringClearance 0.5
set gateBus 0.4
set busOverhang 0.1
set busSpace 0.3
set busLanding 0.5
set middleGap 1.2
set trackSpace 0.3
set ifBus 1.2
set strapWidth 0.8
set strapSpace 0.4
set sideColumn 2.1
set loadSpace 0.48
set loadClearance 0.8
set loadLanding 0.4
set tapStrip 0.5
set tapInset 0.4
set linkWidth 0.5
set loStrapOffset 0.4
set loStrapWidth 0.6
set loPadSpace 0.3
set loPad 0.6
set vssPinWidth 0.8
set gridSteps 100          ;# pitches on a 10 nm grid
set probe 0.01             ;# gate pad search starts this far past the diffusion

# below 0.26 um the generator alternates the gate contacts of a multi-finger device, which the
# quad pairs need and the V-I units, contacted at both ends, must not have
set viUnit 2
if {$quadFingers % 2 || $viFingers % (2 * $viUnit)} {
    puts stderr "gilbert_core: quad_fingers must be even and vi_fingers a multiple of [expr {2 * $viUnit}]"
    exit 1
}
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
    return [expr {ceil($value * $steps) / double($steps)}]
}

proc snap_down {value steps} {
    return [expr {floor($value * $steps) / double($steps)}]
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

# generated unit geometry
proc describe {cell fingers contactWidth probe} {
    set bbox [bounds $cell]
    lassign $bbox x1 y1 x2 y2
    lassign [extent $cell ndiff $bbox] dx1 dy1 dx2 dy2
    if {$y2 - $dy2 > $dy1 - $y1} {
        set pad [extent $cell metal1 [list $x1 [expr {$dy2 + $probe}] $x2 $y2]]
    } else {
        set pad [extent $cell metal1 [list $x1 $y1 $x2 [expr {$dy1 - $probe}]]]
    }
    lassign [extent $cell ndiffc $bbox] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - $contactWidth) / $fingers}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$cx1 + $contactWidth / 2 + $k * $pitch}]
    }
    return [dict create bbox $bbox diff [list $dx1 $dy1 $dx2 $dy2] pad $pad strips $strips]
}

proc width_of {shape cell} {
    lassign [dict get $shape $cell diff] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc place {shape cell name x y} {
    lassign [dict get $shape $cell bbox] x1 y1
    set x [internal [expr {$x + $x1}]]
    set y [internal [expr {$y + $y1}]]
    box values $x $y $x $y
    getcell $cell
    identify $name
}

proc unit_x {center index count pitch} {
    return [expr {$center + ($index - ($count - 1) / 2.0) * $pitch}]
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

# the generated strips are 0.23 um wide, too narrow to enclose a via1
proc strip_via {x span via} {
    lassign $span y1 y2
    set landing [expr {[dict get $via landing] / 2}]
    set cut [expr {[dict get $via width] / 2}]
    set enclosure [dict get $via enclosure]
    rect metal1 [expr {$x - $landing}] $y1 [expr {$x + $landing}] $y2
    rect via1 [expr {$x - $cut}] [expr {$y1 + $enclosure}] [expr {$x + $cut}] [expr {$y2 - $enclosure}]
}

proc bus {span x1 x2} {
    rect metal1 $x1 [lindex $span 0] $x2 [lindex $span 1]
}

# tracks stay under 3 um so that the wide-metal spacing never applies to them
proc tracks {bottom height nets minSpace limit} {
    set count [llength $nets]
    set size [expr {min($limit, ($height - ($count - 1) * $minSpace) / $count)}]
    set space [expr {($height - $count * $size) / ($count - 1)}]
    set found [dict create]
    foreach net $nets {
        dict set found $net [list $bottom [expr {$bottom + $size}]]
        set bottom [expr {$bottom + $size + $space}]
    }
    return $found
}

# a pair is one generated two-finger cell whose fingers belong to two devices and share the
# source strip, and a pair in A B order is flipped so that A keeps its gate contact on top.
# Magic's rc extraction ties an outer strip to its device at one end of a diffusion ladder
# (about 90 ohm a finger at 8 um), and a shared strip straight to its contacts.
proc quad_row {shape order roles bottom rowTracks center pitch stripVia} {
    set pairs [expr {[llength $order] / 2}]
    lassign [dict get $shape gilbert_core_quad_pair diff] dx1 dy1
    lassign [dict get $shape gilbert_core_quad_pair strips] left middle right
    for {set pair 0} {$pair < $pairs} {incr pair} {
        lassign [lrange $order [expr {2 * $pair}] [expr {2 * $pair + 1}]] first second
        set x [unit_x $center $pair $pairs $pitch]
        place $shape gilbert_core_quad_pair pair_[dict get $roles source]_$pair $x [expr {$bottom - $dy1}]
        if {$first eq "A"} {
            sideways
        }
        strip_via [expr {$x + $left}] [dict get $rowTracks [lindex [dict get $roles $first] 1]] $stripVia
        strip_via [expr {$x + $middle}] [dict get $rowTracks [dict get $roles source]] $stripVia
        strip_via [expr {$x + $right}] [dict get $rowTracks [lindex [dict get $roles $second] 1]] $stripVia
    }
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
generate gilbert_core_quad_top sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $quadFingerWidth l $quadLength nf 1 topc 1 botc 0]]
generate gilbert_core_quad_bottom sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $quadFingerWidth l $quadLength nf 1 topc 0 botc 1]]
generate gilbert_core_quad_pair sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $quadFingerWidth l $quadLength nf 2 topc 1 botc 1]]
generate gilbert_core_vi sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $viFingerWidth l $viLength nf $viUnit topc 1 botc 1]]
generate gilbert_core_vi_dummy sky130_fd_pr__nfet_01v8 \
    [dict merge $common [list w $viFingerWidth l $viLength nf 1 topc 1 botc 0]]
set loadModel sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $loadWidth]]
generate gilbert_core_load $loadModel \
    [dict merge $common [list w $loadWidth l $loadLength nx 1]]

set shape [dict create]
foreach {cell fingers} [list gilbert_core_quad_top 1 gilbert_core_quad_bottom 1 gilbert_core_quad_pair 2 \
        gilbert_core_vi $viUnit gilbert_core_vi_dummy 1] {
    dict set shape $cell [describe $cell $fingers $contactWidth $probe]
}
set loadBbox [bounds gilbert_core_load]
lassign $loadBbox lx1 ly1 lx2 ly2
set loadPadLow [extent gilbert_core_load metal1 [list $lx1 $ly1 $lx2 0]]
set loadPadHigh [extent gilbert_core_load metal1 [list $lx1 0 $lx2 $ly2]]
dict set shape gilbert_core_load [dict create bbox $loadBbox]

cellname create gilbert_core
load gilbert_core
cellname delete gilbert_core_parts

# widths
set quadWidth [width_of $shape gilbert_core_quad_top]
set pairWidth [width_of $shape gilbert_core_quad_pair]
set quadPitch [snap_up [expr {$quadWidth + $unitSpace}] $gridSteps]
set pairPitch [snap_up [expr {$pairWidth + $unitSpace}] $gridSteps]
set quadActive [expr {($quadFingers - 1) * $pairPitch + $pairWidth}]
set quadDummyOffset [expr {$quadActive / 2 + $unitSpace + $quadWidth / 2}]

set viWidth [width_of $shape gilbert_core_vi]
set viDummyWidth [width_of $shape gilbert_core_vi_dummy]
set viPitch [snap_up [expr {$viWidth + $unitSpace}] $gridSteps]
set viUnits [expr {2 * $viFingers / $viUnit}]
set viActive [expr {($viUnits - 1) * $viPitch + $viWidth}]
set viDummyOffset [expr {$viActive / 2 + $unitSpace + $viDummyWidth / 2}]

set loadCount [expr {2 * $loadSegments + 2}]
set loadPitch [snap_up [expr {$lx2 - $lx1 + $loadSpace}] $gridSteps]

set half [expr {max($quadActive / 2 + $quadPitch + $sideColumn, \
    $viDummyOffset + $viDummyWidth / 2 + $sideColumn, \
    (($loadCount - 1) * $loadPitch + $lx2 - $lx1) / 2 + $loadClearance)}]
set half [snap_up $half $gridSteps]
set innerLeft [expr {$edgeMargin + $ringWidth}]
set cx [expr {$innerLeft + $half}]
set innerRight [expr {$cx + $half}]
set cellWidth [expr {2 * $cx}]
set core [dict create left $innerLeft center $cx right $innerRight]

set quadLeft [expr {$cx - $quadActive / 2}]
set quadRight [expr {$cx + $quadActive / 2}]
set viLeft [expr {$cx - $viActive / 2}]
set viRight [expr {$cx + $viActive / 2}]

# heights, bottom up
lassign [dict get $shape gilbert_core_quad_top diff] dx1 dy1 dx2 dy2
lassign [dict get $shape gilbert_core_quad_top pad] px1 py1 px2 py2
set stripGap [expr {$py1 - $dy2}]
set outerBus [expr {max($gateBus, $py2 - $py1 + $busOverhang)}]

set y [expr {$innerLeft + $ringClearance}]
set rfpBus [list $y [expr {$y + $outerBus}]]
set y [expr {[lindex $rfpBus 1] + $busSpace}]
set rfLowPads [list $y [expr {$y + $outerBus}]]
set viBottom [expr {[lindex $rfLowPads 1] + $stripGap}]
set viTop [expr {$viBottom + $viFingerWidth}]
set y [expr {$viTop + $stripGap}]
set rfHighPads [list $y [expr {$y + $outerBus}]]
set y [expr {[lindex $rfHighPads 1] + $busSpace}]
set rfnBus [list $y [expr {$y + $outerBus}]]
set lowerStrip [expr {[lindex $rfnBus 1] + $busSpace}]
set y [expr {$lowerStrip + $tapStrip + $busSpace}]
set lopLowBus [list $y [expr {$y + $outerBus}]]
set row2Bottom [expr {[lindex $lopLowBus 1] + $stripGap}]
set row2Top [expr {$row2Bottom + $quadFingerWidth}]
set lonBus [list [expr {$row2Top + $stripGap}] [expr {$row2Top + $middleGap - $stripGap}]]
set row1Bottom [expr {$row2Top + $middleGap}]
set row1Top [expr {$row1Bottom + $quadFingerWidth}]
set y [expr {$row1Top + $stripGap}]
set lopHighBus [list $y [expr {$y + $outerBus}]]
set upperStrip [expr {[lindex $lopHighBus 1] + $busSpace}]
set y [expr {$upperStrip + $tapStrip + $busSpace}]
set ifcpBus [list $y [expr {$y + $ifBus}]]
set y [expr {[lindex $ifcpBus 1] + $busSpace}]
set ifcnBus [list $y [expr {$y + $ifBus}]]
set loadY [expr {[lindex $ifcnBus 1] - [lindex $loadPadLow 3]}]
set vddBus [list [expr {$loadY + [lindex $loadPadHigh 1]}] [expr {$loadY + [lindex $loadPadHigh 3]}]]
set innerTop [expr {$loadY + $ly2 + $loadClearance}]
set cellHeight [expr {$innerTop + $ringWidth + $edgeMargin}]

set row1Tracks [tracks $row1Bottom $quadFingerWidth {TP IFCP IFCN} $trackSpace $trackLimit]
set row2Tracks [tracks $row2Bottom $quadFingerWidth {TN IFCP IFCN} $trackSpace $trackLimit]
set viTracks [tracks $viBottom $viFingerWidth {VSS TP TN} $trackSpace $trackLimit]

set stripVia [dict create landing $stripLanding width $via1Width enclosure $via1Enclosure]

# quad rows, ABBA BAAB
set row1Order {}
for {set group 0} {$group < $quadFingers / 2} {incr group} {
    lappend row1Order {*}[expr {$group % 2 ? {B A A B} : {A B B A}}]
}
set row2Order [string map {A B B A} $row1Order]
quad_row $shape $row1Order {A {M1 IFCP} B {M2 IFCN} source TP} \
    $row1Bottom $row1Tracks $cx $pairPitch $stripVia
quad_row $shape $row2Order {A {M3 IFCP} B {M4 IFCN} source TN} \
    $row2Bottom $row2Tracks $cx $pairPitch $stripVia

# V-I pair, ABBA, gates contacted at both ends
# each end holds both devices' pads, so one device reaches its outer met1 bus through a stub
# and the other lands by via1 on a met2 bus over the pads
set index 0
set numbers {}
set cell gilbert_core_vi
lassign [dict get $shape $cell diff] dx1 dy1
lassign [dict get $shape $cell pad] px1 - px2
foreach letter [lrepeat [expr {$viUnits / 4}] A B B A] {
    if {$letter eq "A"} {
        lassign [list M5 TP $rfHighPads [list [lindex $rfpBus 0] [lindex $rfLowPads 1]]] device drain landing stub
    } else {
        lassign [list M6 TN $rfLowPads [list [lindex $rfHighPads 0] [lindex $rfnBus 1]]] device drain landing stub
    }
    set x [unit_x $cx $index $viUnits $viPitch]
    place $shape $cell ${device}_[dict incr numbers $device] $x [expr {$viBottom - $dy1}]
    via1 [expr {$x + $px1}] [lindex $landing 0] [expr {$x + $px2}] [lindex $landing 1] $via1Enclosure
    rect metal1 [expr {$x + $px1}] [lindex $stub 0] [expr {$x + $px2}] [lindex $stub 1]
    set nets [list VSS $drain VSS]
    foreach strip [dict get $shape $cell strips] net $nets {
        strip_via [expr {$x + $strip}] [dict get $viTracks $net] $stripVia
    }
    incr index
}

# dummies
foreach side {-1 1} tag {left right} {
    set x [expr {$cx + $side * $quadDummyOffset}]
    dummy $shape gilbert_core_quad_top quad_dummy_${tag}_high $x $row1Bottom $core $stripWidth $linkWidth
    dummy $shape gilbert_core_quad_bottom quad_dummy_${tag}_low $x $row2Bottom $core $stripWidth $linkWidth
    dummy $shape gilbert_core_vi_dummy vi_dummy_$tag [expr {$cx + $side * $viDummyOffset}] $viBottom \
        $core $stripWidth $linkWidth
}

# tracks
foreach rowTracks [list $row1Tracks $row2Tracks] {
    dict for {net span} $rowTracks {
        rect metal2 $quadLeft [lindex $span 0] $quadRight [lindex $span 1]
    }
}
dict for {net span} $viTracks {
    lassign $span y1 y2
    if {$net eq "VSS"} {
        rect metal2 $edgeMargin $y1 [expr {$cellWidth - $edgeMargin}] $y2
        via1 $edgeMargin $y1 $innerLeft $y2 $via1Enclosure
        via1 $innerRight $y1 [expr {$cellWidth - $edgeMargin}] $y2 $via1Enclosure
    } else {
        rect metal2 $viLeft $y1 $viRight $y2
    }
}

# gate buses
set lopStrap [list [expr {$quadRight + $quadPitch + $loStrapOffset}] \
    [expr {$quadRight + $quadPitch + ($loStrapOffset + $loStrapWidth)}]]
set lonPad [list [expr {[lindex $lopStrap 1] + $loPadSpace}] [expr {[lindex $lopStrap 1] + $loPadSpace + $loPad}]]
set lonPin [expr {([lindex $lonBus 0] + [lindex $lonBus 1]) / 2 - $loPad / 2}]
lappend lonPin [expr {$lonPin + $loPad}]
bus $rfpBus $viLeft $viRight
bus $rfnBus $viLeft $viRight
bus $lopLowBus $quadLeft $quadRight
bus $lopHighBus $quadLeft $quadRight
bus $lonBus $quadLeft [lindex $lonPad 1]

# LO right, RF left
foreach span [list $lopHighBus $lopLowBus] {
    lassign $span y1 y2
    via1 [expr {$quadRight - $busLanding}] $y1 $quadRight $y2 $via1Enclosure
    rect metal2 [expr {$quadRight - $busLanding}] $y1 [lindex $lopStrap 1] $y2
}
rect metal2 [lindex $lopStrap 0] [lindex $lopLowBus 0] [lindex $lopStrap 1] [lindex $lopHighBus 1]
rect metal2 [lindex $lopStrap 0] [lindex $lopHighBus 0] $cellWidth [lindex $lopHighBus 1]
via1 [lindex $lonPad 0] [lindex $lonPin 0] [lindex $lonPad 1] [lindex $lonPin 1] $via1Enclosure
rect metal2 [lindex $lonPad 0] [lindex $lonPin 0] $cellWidth [lindex $lonPin 1]
foreach span [list $rfpBus $rfnBus] {
    lassign $span y1 y2
    via1 $viLeft $y1 [expr {$viLeft + $busLanding}] $y2 $via1Enclosure
    rect metal2 0 $y1 [expr {$viLeft + $busLanding}] $y2
}

# RF pad buses joined to the outer buses on met3 in the left column
set rfnColumn [list [expr {$innerLeft + $metal3Space}] [expr {$innerLeft + $metal3Space + $strapMin}]]
set rfpColumn [list [expr {[lindex $rfnColumn 1] + $metal3Space}] [expr {[lindex $rfnColumn 1] + $metal3Space + $strapMin}]]
foreach {column low high} [list $rfpColumn $rfpBus $rfHighPads $rfnColumn $rfLowPads $rfnBus] {
    lassign $column x1 x2
    rect metal3 $x1 [lindex $low 0] $x2 [lindex $high 1]
    foreach span [list $low $high] {
        via2 $x1 [lindex $span 0] $x2 [lindex $span 1] $via2Enclosure
    }
}
rect metal2 [lindex $rfpColumn 0] [lindex $rfHighPads 0] $viRight [lindex $rfHighPads 1]
rect metal2 [lindex $rfnColumn 0] [lindex $rfLowPads 0] $viRight [lindex $rfLowPads 1]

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

# met3 straps
set slots {IFCP TP IFCN TN TN IFCP TP IFCN}
set slotSpan [expr {min($quadActive, $viActive)}]
set slotPitch [snap_down [expr {$slotSpan / [llength $slots]}] $gridSteps]
set strap [expr {min($strapWidth, $slotPitch - $strapSpace)}]
if {$strap < $strapMin} {
    puts stderr "gilbert_core: rows too narrow for the met3 straps"
    exit 1
}
set index 0
foreach net $slots {
    set x [unit_x $cx $index [llength $slots] $slotPitch]
    set x1 [expr {$x - $strap / 2}]
    set x2 [expr {$x + $strap / 2}]
    switch $net {
        IFCP {set stops [list $ifcpBus [dict get $row1Tracks IFCP] [dict get $row2Tracks IFCP]]}
        IFCN {set stops [list $ifcnBus [dict get $row1Tracks IFCN] [dict get $row2Tracks IFCN]]}
        TP {set stops [list [dict get $row1Tracks TP] [dict get $viTracks TP]]}
        TN {set stops [list [dict get $row2Tracks TN] [dict get $viTracks TN]]}
    }
    rect metal3 $x1 [lindex $stops end 0] $x2 [lindex $stops 0 1]
    foreach span $stops {
        via2 $x1 [lindex $span 0] $x2 [lindex $span 1] $via2Enclosure
    }
    incr index
}

set ifOffset [expr {max([unit_x $cx [expr {$loadCount - 1}] $loadCount $loadPitch] - $cx, \
    $slotSpan / 2 + $metal3Space + $strapWidth / 2)}]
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
foreach bottom [list $lowerStrip $upperStrip] {
    tap_strip $bottom [expr {$bottom + $tapStrip}] $core $tapInset $contactWidth $tapLiInset $tapContactInset
}

# pins
set depth [expr {$edgeMargin + $ringWidth}]
set topPin [expr {$cellHeight - $depth}]
set rightPin [expr {$cellWidth - $depth}]
set halfStrap [expr {$strapWidth / 2}]
pin IFCP metal3 [expr {$ifLeft - $halfStrap}] $topPin [expr {$ifLeft + $halfStrap}] $cellHeight 1
pin IFCN metal3 [expr {$ifRight - $halfStrap}] $topPin [expr {$ifRight + $halfStrap}] $cellHeight 2
pin LOP metal2 $rightPin [lindex $lopHighBus 0] $cellWidth [lindex $lopHighBus 1] 3
pin LON metal2 $rightPin [lindex $lonPin 0] $cellWidth [lindex $lonPin 1] 4
pin RFP metal2 0 [lindex $rfpBus 0] $depth [lindex $rfpBus 1] 5
pin RFN metal2 0 [lindex $rfnBus 0] $depth [lindex $rfnBus 1] 6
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
