# ==============================================================================
# conveyor.tcl    conveyor layout from the kit's device generators
# ==============================================================================

# ==============================================================================
# Devices
# ==============================================================================

# Names and nets as in the schematic. w and l are the totals of the schematic
# in um, and fingers is how the layout splits w: a count of equal fingers or a
# list of finger widths.
#   name      type  d         g         s         b         w      l     fingers
set devices {
    XPbias    p     ibp_conv  ibp_conv  VDD       VDD       10     2     5
    XNbias    n     ibn_conv  ibn_conv  VSS       VSS       5      2     5
    XNvcp     n     vcasp     ibn_conv  VSS       VSS       1      2     2
    XPvcp     p     vcasp     vcasp     VDD       VDD       0.5    8     1

    XPtail    p     tail      ibp_conv  VDD       VDD       30     2     15
    XPinL     p     foldl     vcmd      tail      tail      80     1     8
    XPinR     p     foldr     we        tail      tail      80     1     8
    XPtopL    p     upl       ibp_conv  VDD       VDD       5      2     4
    XPtopR    p     upr       ibp_conv  VDD       VDD       5      2     4
    XPcasL    p     ol        vcasp     upl       VDD       4      0.5   2
    XPcasR    p     gn        vcasp     upr       VDD       4      0.5   2
    XNcasL    n     ol        ol        foldl     VSS       2      1     1
    XNcasR    n     gn        ol        foldr     VSS       2      1     1
    XNsinkL   n     foldl     foldl     VSS       VSS       4      4     4
    XNsinkR   n     foldr     foldl     VSS       VSS       4      4     4

    XNbat     n     VDD       gn        mid       VSS       25     1     5
    XPbat     p     gp        gp        mid       mid       250    1     25
    XNsinkB   n     gp        ibn_conv  VSS       VSS       0.5    2     1
    XMn       n     xp        gn        we        VSS       5      1     1
    XMp       p     xn        gp        we        we        40     1     4

    XNmirA1   n     na        xn        na1       VSS       3      10    2
    XNmirA2   n     na1       xn        na2       VSS       3      10    2
    XNmirA3   n     na2       xn        VSS       VSS       3      10    2
    XNmirB1   n     nb        xn        nb1       VSS       3      10    2
    XNmirB2   n     nb1       xn        nb2       VSS       3      10    2
    XNmirB3   n     nb2       xn        VSS       VSS       3      10    2
    XSna1     n     na        demb      xn        VSS       0.3    0.13  1
    XSna2     n     na        demt      dn2       VSS       0.3    0.13  1
    XSnb1     n     nb        demt      xn        VSS       0.3    0.13  1
    XSnb2     n     nb        demb      dn2       VSS       0.3    0.13  1

    XPa2t     p     a2t       ibp_conv  VDD       VDD       1      10    1
    XPa2d     p     a2d       xn        a2t       a2t       6      10    2
    XPa2o     p     cn2       dn2       a2t       a2t       5.96   10    2
    XNa2d1    n     a2d       a2d       a2d1      VSS       3      40    1
    XNa2d2    n     a2d1      a2d       a2d2      VSS       3      40    1
    XNa2d3    n     a2d2      a2d       a2d3      VSS       3      40    1
    XNa2d4    n     a2d3      a2d       VSS       VSS       3      40    1
    XNa2o1    n     cn2       a2d       a2o1      VSS       3      40    1
    XNa2o2    n     a2o1      a2d       a2o2      VSS       3      40    1
    XNa2o3    n     a2o2      a2d       a2o3      VSS       3      40    1
    XNa2o4    n     a2o3      a2d       VSS       VSS       3      40    1
    XNcas2    n     iout      cn2       dn2       VSS       4      0.5   1

    XPmirC    p     pc        xp        VDD       VDD       20     4     4
    XPmirD    p     pd        xp        VDD       VDD       20     4     4
    XSpc1     p     pc        demt      xp        VDD       0.5    0.13  1
    XSpc2     p     pc        demb      dp2       VDD       0.5    0.13  1
    XSpd1     p     pd        demb      xp        VDD       0.5    0.13  1
    XSpd2     p     pd        demt      dp2       VDD       0.5    0.13  1

    XNa3t     n     a3t       ibn_conv  VSS       VSS       0.5    10    1
    XNa3d     n     a3d       xp        a3t       VSS       4      20    2
    XNa3o     n     a3o       dp2       a3t       VSS       4      20    2
    XPa3d     p     a3d       a3d       VDD       VDD       6      10    2
    XPa3o     p     a3o       a3d       VDD       VDD       6      10    2
    XNf3      n     VDD       a3o       cp2       VSS       4      1     1
    XNf3s     n     cp2       ibn_conv  VSS       VSS       0.5    10    1
    XPcas2    p     iout      cp2       dp2       VDD       2      0.5   1

    XPinv1    p     dem1      dem       VDD       VDD       0.6    0.13  1
    XNinv1    n     dem1      dem       VSS       VSS       0.3    0.13  1
    XPinv2    p     demt      dem1      VDD       VDD       0.6    0.13  1
    XNinv2    n     demt      dem1      VSS       VSS       0.3    0.13  1
    XPpass    p     dem2      VSS       dem       VDD       0.6    0.13  1
    XNpass    n     dem2      VDD       dem       VSS       0.3    0.13  1
    XPinv3    p     demb      dem2      VDD       VDD       0.6    0.13  1
    XNinv3    n     demb      dem2      VSS       VSS       0.3    0.13  1
}

# MIM top plate first, as in the schematic; sides in um
#   name      top       bottom    w      l
set capacitors {
    XCgn      gn        VSS       14     14
    XCgp      gp        VSS       10     10
    XCn2      cn2       VSS       22     22
    XCp2      a3o       VDD       26     26
}

# ==============================================================================
# Arrays
# ==============================================================================

# Each array is one generator cell whose fingers share diffusion, listed left
# to right by device. A finger of a device with several is taken in turn, and
# a dash is a dummy drawn apart at the array end and shorted to its rail.
set arrays {
    mirAa     {- XNmirA3 XNmirA2 XNmirA1}
    mirBa     {XNmirB1 XNmirB2 XNmirB3 -}
    mirBb     {- XNmirB3 XNmirB2 XNmirB1}
    mirAb     {XNmirA1 XNmirA2 XNmirA3 -}
    sw_n      {XSna1 XSna2 XSnb2 XSnb1}

    a2d_top   {- XNa2d1 XNa2d2 -}
    a2o_top   {- XNa2o2 XNa2o1 -}
    a2o_bot   {- XNa2o3 XNa2o4 -}
    a2d_bot   {- XNa2d4 XNa2d3 -}
    a2t       {XPa2t}
    a2_da     {- XPa2d}
    a2_oa     {XPa2o}
    a2_ob     {XPa2o}
    a2_db     {XPa2d -}
    cas2      {XNcas2}

    mir_p     {- XPmirC XPmirC XPmirD XPmirD XPmirD XPmirD XPmirC XPmirC -}
    sw_p      {XSpc1 XSpc2 XSpd2 XSpd1}
    a3t       {XNa3t}
    a3_top    {- XNa3d XNa3o -}
    a3_bot    {- XNa3o XNa3d -}
    a3_load   {- XPa3d XPa3o XPa3o XPa3d -}
    f3        {XNf3}
    f3s       {XNf3s}
    pcas2     {XPcas2}

    pbias     {XPbias XPbias XPbias XPbias XPbias}
    nbias     {XNbias XNbias XNbias XNbias XNbias}
    vcp_n     {XNvcp XNvcp}
    vcp_p     {XPvcp}
    tail      {XPtail XPtail XPtail XPtail XPtail XPtail XPtail XPtail XPtail XPtail
               XPtail XPtail XPtail XPtail XPtail}
    inpair    {- XPinL XPinL XPinR XPinR XPinR XPinR XPinL XPinL
                 XPinL XPinL XPinR XPinR XPinR XPinR XPinL XPinL -}
    top       {- XPtopL XPtopL XPtopR XPtopR XPtopR XPtopR XPtopL XPtopL -}
    pcas      {XPcasL XPcasL}
    pcasr     {XPcasR XPcasR}
    ncas      {XNcasL}
    ncasr     {XNcasR}
    sink      {- XNsinkL XNsinkL XNsinkR XNsinkR XNsinkR XNsinkR XNsinkL XNsinkL -}

    nbat      {XNbat XNbat XNbat XNbat XNbat}
    pbat_low  {XPbat XPbat XPbat XPbat XPbat XPbat XPbat XPbat XPbat XPbat
               XPbat XPbat XPbat}
    pbat_high {XPbat XPbat XPbat XPbat XPbat XPbat XPbat XPbat XPbat XPbat
               XPbat XPbat}
    sinkb     {XNsinkB}
    mn        {XMn}
    mp        {XMp XMp XMp XMp}

    inv_p     {XPinv1 XPinv2}
    pass_p    {XPpass}
    inv3_p    {XPinv3}
    inv_n     {XNinv1 XNinv2}
    pass_n    {XNpass}
    inv3_n    {XNinv3}
}

# ==============================================================================
# Floor plan
# ==============================================================================

# Rows from the bottom up. Each segment is a rail net and its arrays, and a
# PMOS segment gets its own n-well tied to that rail.
set floorplan {
    {{VSS  a2d_top}}
    {{VSS  a2o_top}}
    {{VSS  a2o_bot}}
    {{VSS  a2d_bot}}
    {{a2t  a2_da a2_oa a2_ob a2_db} {VDD a2t vcp_p}}
    {{VSS  mirAa mirBa}}
    {{VSS  mirBb mirAb}}
    {{VSS  sw_n inv_n pass_n inv3_n mn cas2 sink ncas ncasr nbat} {mid pbat_low}}
    {{VDD  sw_p inv_p pass_p inv3_p pbias pcas2 pcas pcasr} {tail inpair} {mid pbat_high} {we mp}}
    {{VSS  a3_bot f3s f3 sinkb vcp_n}}
    {{VSS  a3_top a3t nbias}}
    {{VDD  mir_p tail}}
    {{VDD  a3_load top}}
}

# Ports are labelled on the lowest track or the left spine of their net.
set ports {VDD VSS we vcmd iout dem ibp_conv ibn_conv}

# Inner nets that the testbenches probe keep their names in the extracted
# netlist only when labelled in the top cell. They are labelled on a track
# between its vias, with no metal added.
set probes {xn dn2 xp dp2 gn gp cn2 a3o}

# The DEM phases swing the full supply. A femtofarad more from demt than
# from demb onto a mirror drain moves the copy by tens of picoamperes, and
# so do a few femtofarads from a mirror drain to any node but its own
# switches. These nets keep a free track or riser column from the others.
set noisy  {dem dem1 dem2 demt demb}
set drains {{na nb xn dn2} {pc pd xp dp2}}

proc kept_apart {one other} {
    global noisy drains
    if {$one in {VDD VSS} || $other in {VDD VSS} || $one eq $other} {return 0}
    if {($one in $noisy) != ($other in $noisy)} {return 1}
    foreach group $drains {
        foreach {a b} [list $one $other $other $one] {
            if {$a in [lrange $group 0 1] && $b ni $group} {return 1}
        }
    }
    return 0
}

# Risers of the same metal couple by their sides out to 8 um in the
# extraction, far beyond the free column. A drain riser placed nearer the
# DEM risers than its partner's picks up a few tenths of a femtofarad more
# from one phase, so the two keep the full distance.
proc riser_gap {one other} {
    global noisy drains rule
    foreach group $drains {
        foreach {a b} [list $one $other $other $one] {
            if {$a in $noisy && $b in $group} {return $rule(phase_gap)}
            if {$a in [lrange $group 0 1] && $b in $group && $a ne $b} {return 1.8}
        }
    }
    if {[kept_apart $one $other]} {return 1.8}
    return 0.6
}

# ==============================================================================
# Drawing rules
# ==============================================================================

# in um
set rule(pitch_extra)  0.38   ;# finger pitch is l plus this
set rule(gate_y)       0.22   ;# gate contact centre above the diffusion
set rule(diff_y)      -0.095  ;# diffusion centre of a cell with top gate contacts only
set rule(array_gap)    0.8
# A dummy gives the end finger of an array the same diffusion and poly
# neighbour as the inner ones. Beside the 40 um loads it is cut to 10 um,
# since full-length dummies would widen the block by half.
set rule(dummy_l)      10.0   ;# longest dummy finger
set rule(segment_gap)  2.5
set rule(rail_below)   0.7    ;# rail centre below the diffusion
set rule(track_pitch)  0.6
set rule(track_width)  0.30
set rule(via_pad)      0.30
set rule(stub_width)   0.2
set rule(channel_gap)  0.7
set rule(riser_pitch)  0.8
set rule(phase_gap)    8.4    ;# DEM phase riser to mirror drain riser
set rule(spine_width)  1.6
set rule(spine_gap)    1.0

# ==============================================================================
# Helpers
# ==============================================================================

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layer x y {size ""}} {
    global rule
    if {$size eq ""} {set size $rule(via_pad)}
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with Metal1 grown away from the gate contact (down) or from the
# diffusion contacts (up), since a 0.3 um square is short of the Metal1 area.
proc via1 {x y grow} {
    pad via1 $x $y
    if {$grow eq "down"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc fail {message} {
    puts stderr "conveyor.tcl: $message"
    exit 1
}

# ==============================================================================
# Device table
# ==============================================================================

foreach {name type drain gate source body w l fingers} $devices {
    if {[llength $fingers] == 1} {
        set widths {}
        for {set k 0} {$k < $fingers} {incr k} {lappend widths [expr {double($w) / $fingers}]}
    } else {
        set widths $fingers
    }
    set sum 0.0
    foreach width $widths {set sum [expr {$sum + $width}]}
    if {abs($sum - $w) > 1e-6} {fail "$name: fingers add up to $sum, not $w"}

    # Edges lie at half the width or length from the cell centre, so both
    # must be whole multiples of 10 nm to stay on the 5 nm grid. The contact
    # and via geometry below also assumes fingers of 0.3 um or more.
    foreach size [concat $widths $l] {
        if {abs($size * 100 - round($size * 100)) > 1e-6} {fail "$name: $size um is no multiple of 10 nm"}
    }
    foreach width $widths {
        if {$width < 0.3 - 1e-6} {fail "$name: fingers of $width um are under 0.3 um"}
    }
    set device($name) [dict create type $type d $drain g $gate s $source b $body w $w l $l widths $widths]
    set used($name) 0
}

# ==============================================================================
# Arrays from the device table
# ==============================================================================

# The contacts of an array follow from the devices: each finger shares one
# side with its neighbour, and the first finger's free side starts the row.
proc other_side {finger net} {
    if {[dict get $finger d] eq $net} {return [dict get $finger s]}
    if {[dict get $finger s] eq $net} {return [dict get $finger d]}
    return ""
}

foreach {array members} $arrays {
    set real {}
    set dummies {0 0}
    foreach member $members {
        if {$member eq "-"} {continue}
        if {![info exists device($member)]} {fail "$array: no device $member"}
        lappend real $member
    }
    if {[lindex $members 0] eq "-"} {lset dummies 0 1}
    if {[lindex $members end] eq "-"} {lset dummies 1 1}
    set first $device([lindex $real 0])
    set widths {}
    set gates {}
    foreach member $real {
        set k $used($member)
        set width [lindex [dict get $device($member) widths] $k]
        if {$width eq ""} {fail "$array: $member has no finger left"}
        incr used($member)
        lappend widths $width
        lappend gates [dict get $device($member) g]
        if {[dict get $device($member) type] ne [dict get $first type]} {fail "$array: mixed types"}
        if {[dict get $device($member) l] != [dict get $first l]} {fail "$array: mixed lengths"}
    }
    foreach width $widths {
        if {abs($width - [lindex $widths 0]) > 1e-6} {fail "$array: unequal fingers"}
    }

    # contacts
    set finger0 $device([lindex $real 0])
    if {[llength $real] == 1} {
        set contacts [list [dict get $finger0 s] [dict get $finger0 d]]
    } else {
        set finger1 $device([lindex $real 1])
        set shared [dict get $finger0 d]
        if {[other_side $finger1 $shared] eq ""} {set shared [dict get $finger0 s]}
        set contacts [list [other_side $finger0 $shared] $shared]
        foreach member [lrange $real 1 end] {
            set next [other_side $device($member) [lindex $contacts end]]
            if {$next eq ""} {fail "$array: $member shares no diffusion with its neighbour"}
            lappend contacts $next
        }
    }
    set arr($array) [dict create type [dict get $first type] w [lindex $widths 0] \
        l [dict get $first l] nf [llength $real] contacts $contacts gates $gates \
        dummies $dummies body [dict get $first b]]
}

foreach name [array names device] {
    if {$used($name) != [llength [dict get $device($name) widths]]} {
        fail "$name: $used($name) of [llength [dict get $device($name) widths]] fingers placed"
    }
}


# ==============================================================================
# Generator cells
# ==============================================================================

cellname create conveyor
load conveyor
drc off
box values 0 0 0 0

proc make_cell {type w l nf} {
    global made
    set key "$type $w $l $nf"
    if {[info exists made($key)]} {return $made($key)}
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $w l $l nf $nf \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 0 doports 1]
    load conveyor
    set made($key) $cell
    return $cell
}

proc cell_box {cell} {
    global cellbox
    if {![info exists cellbox($cell)]} {
        load $cell
        select top cell
        set cellbox($cell) [box values]
        load conveyor
    }
    return $cellbox($cell)
}

# ==============================================================================
# Placement along the rows
# ==============================================================================

# Heights are kept relative to the row's diffusion bottom (its base) until
# the channels between the rows are sized.
#   cells   row cell name x dy
#   stubs   row net x dy side        side is down for diffusion, up for gates
#   straps  row x                    diffusion contact on its own rail
#   covers  row x1 x2 dy             Metal1 over a dummy, down to the rail
#   bars    row x1 x2 dy             Metal1 along a run of gates of one net
#   rails   row net x1 x2 type first last
set cells {}
set stubs {}
set straps {}
set covers {}
set bars {}
set rails {}
set heights {}

proc add_cell {row type w l nf name x} {
    global cells rule
    set cell [make_cell $type $w $l $nf]
    set dy [expr {$w / 2.0 - $rule(diff_y)}]
    lappend cells [list $row $cell $name $x $dy]
}

# A dummy is one finger beside its array, covered in Metal1 from its gate
# contact down to the rail, so that gate, source and drain sit on the rail.
proc add_dummy {row type w l name x} {
    global covers rule
    set l [expr {min($l, $rule(dummy_l))}]
    set pitch [expr {$l + $rule(pitch_extra)}]
    set dx [expr {$x + 0.15 + $pitch / 2.0}]
    add_cell $row $type $w $l 1 $name $dx
    lappend covers [list $row [expr {$dx - $pitch / 2.0 - 0.13}] [expr {$dx + $pitch / 2.0 + 0.13}] [expr {$w + $rule(gate_y) + 0.08}]]
    return [expr {$x + $pitch + 0.3 + $rule(array_gap)}]
}

set row 0
set right_edge 0.0
foreach plan $floorplan {
    set x 0.0
    set tallest 0.0
    set segment_count [llength $plan]
    set segment_index 0
    foreach segment $plan {
        set rail_net [lindex $segment 0]
        set type [dict get $arr([lindex $segment 1]) type]
        set segment_x1 $x
        foreach array [lrange $segment 1 end] {
            set a $arr($array)
            if {[dict get $a type] ne $type} {fail "$array: mixed types in one segment"}
            if {[dict get $a body] ne $rail_net} {fail "$array: body [dict get $a body] on a $rail_net rail"}
            set w [dict get $a w]
            set l [dict get $a l]
            set nf [dict get $a nf]
            set pitch [expr {$l + $rule(pitch_extra)}]
            set gate_dy [expr {$w + $rule(gate_y)}]
            if {$w > $tallest} {set tallest $w}
            lassign [dict get $a dummies] dummy_left dummy_right

            if {$dummy_left} {set x [add_dummy $row $type $w $l "${array}_dummy0" $x]}

            set left [expr {$x + 0.15}]
            add_cell $row $type $w $l $nf $array [expr {$left + $nf * $pitch / 2.0}]
            set k 0
            foreach net [dict get $a contacts] {
                set cx [expr {$left + $k * $pitch}]
                if {$net eq $rail_net} {
                    lappend straps [list $row $cx]
                } else {
                    lappend stubs [list $row $net $cx 0.08 down]
                }
                incr k
            }
            set gates [dict get $a gates]
            set k 0
            while {$k < $nf} {
                set net [lindex $gates $k]
                set end $k
                while {$end + 1 < $nf && [lindex $gates [expr {$end + 1}]] eq $net} {incr end}
                lappend bars [list $row [expr {$left + ($k + 0.5) * $pitch}] [expr {$left + ($end + 0.5) * $pitch}] $gate_dy]
                set middle [expr {($k + $end) / 2}]
                lappend stubs [list $row $net [expr {$left + ($middle + 0.5) * $pitch}] [expr {$gate_dy + 0.16}] up]
                set k [expr {$end + 1}]
            }
            set x [expr {$x + $nf * $pitch + 0.3 + $rule(array_gap)}]

            if {$dummy_right} {set x [add_dummy $row $type $w $l "${array}_dummy1" $x]}
        }
        set segment_x2 [expr {$x - $rule(array_gap)}]
        lappend rails [list $row $rail_net $segment_x1 $segment_x2 $type \
            [expr {$segment_index == 0}] [expr {$segment_index == $segment_count - 1}]]
        set x [expr {$x + $rule(segment_gap)}]
        incr segment_index
    }
    set x [expr {$x - $rule(segment_gap)}]
    if {$x > $right_edge} {set right_edge $x}
    set row_width($row) $x
    lappend heights $tallest
    incr row
}
set row_count $row

# ==============================================================================
# Nets to wire
# ==============================================================================

# A net met at one point only (an inner node of a stack) needs no wire.
proc count_point {net} {
    global points
    if {![info exists points($net)]} {set points($net) 0}
    incr points($net)
}
foreach stub $stubs {count_point [lindex $stub 1]}
foreach rail $rails {count_point [lindex $rail 1]}
foreach {name top bottom w l} $capacitors {
    count_point $top
    count_point $bottom
}
set wired {}
foreach stub $stubs {
    if {$points([lindex $stub 1]) > 1} {lappend wired $stub}
}
set stubs $wired

# Channel c lies below row c: it takes the diffusion stubs of row c and the
# gate stubs of row c - 1.
proc channel_of {stub} {
    lassign $stub row net x dy side
    if {$side eq "down"} {return $row}
    return [expr {$row + 1}]
}

for {set c 0} {$c <= $row_count} {incr c} {
    set from_above($c) {}
    set from_below($c) {}
}
foreach stub $stubs {
    set c [channel_of $stub]
    set net [lindex $stub 1]
    if {[lindex $stub 4] eq "down"} {
        if {$net ni $from_above($c)} {lappend from_above($c) $net}
    } else {
        if {$net ni $from_below($c)} {lappend from_below($c) $net}
    }
}

# A rail net that is wired elsewhere too gets a stub from its rail down to
# the channel below. The supplies reach their spines anyway, so they get one
# only where that channel holds them already.
set rail_stubs {}
foreach rail $rails {
    lassign $rail row net x1 x2
    set elsewhere 0
    foreach stub $stubs {
        if {[lindex $stub 1] eq $net} {set elsewhere 1}
    }
    if {!$elsewhere} {continue}
    if {$net in {VDD VSS} && $net ni $from_above($row) && $net ni $from_below($row)} {continue}
    if {$net ni $from_above($row)} {lappend from_above($row) $net}
    lappend rail_stubs [list $row $net $x1 $x2]
}
foreach net {VDD VSS} {
    set needed 0
    foreach stub $stubs {
        if {[lindex $stub 1] eq $net} {set needed 1}
    }
    set found 0
    foreach one $rail_stubs {
        if {[lindex $one 1] eq $net} {set found 1}
    }
    if {$needed && !$found} {fail "$net is wired in channels but meets no rail of its own there"}
}

# rail stub places, clear of every stub in the channel
set rail_points {}
foreach item $rail_stubs {
    lassign $item row net x1 x2
    set placed ""
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.6} {set x [expr {$x + 0.1}]} {
        set free 1
        foreach stub $stubs {
            if {[channel_of $stub] == $row && abs([lindex $stub 2] - $x) < 0.6} {set free 0; break}
        }
        foreach other $rail_points {
            if {[lindex $other 0] == $row && abs([lindex $other 2] - $x) < 0.6} {set free 0; break}
        }
        if {$free} {set placed $x; break}
    }
    if {$placed eq ""} {fail "no room for the rail stub of $net in row $row"}
    lappend rail_points [list $row $net $placed]
}

# track extents, grown by every point that lands on them
proc reach {c net x} {
    global extent
    if {![info exists extent($c,$net)]} {
        set extent($c,$net) [list $x $x]
    } else {
        lassign $extent($c,$net) x1 x2
        set extent($c,$net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
}
foreach stub $stubs {reach [channel_of $stub] [lindex $stub 1] [lindex $stub 2]}
foreach item $rail_points {reach {*}$item}

# ==============================================================================
# Risers
# ==============================================================================

# A net on tracks in several channels gets one Metal4 riser through them,
# near the middle of its points, in the first free column.
set risers {}
foreach net [lsort [array names points]] {
    set channels {}
    set xs {}
    for {set c 0} {$c <= $row_count} {incr c} {
        if {[info exists extent($c,$net)]} {
            lappend channels $c
            lappend xs {*}$extent($c,$net)
        }
    }
    if {[llength $channels] < 2} {continue}
    set c1 [lindex $channels 0]
    set c2 [lindex $channels end]
    set xs [lsort -real $xs]
    set wanted [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $rule(riser_pitch)) * $rule(riser_pitch)}]
    set placed ""
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$wanted + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $rule(riser_pitch)}]
        if {$x < 0.5 || $x > $right_edge - 0.5} {continue}
        set free 1
        foreach other $risers {
            lassign $other other_net cx oc1 oc2
            set apart [riser_gap $net $other_net]
            if {abs($cx - $x) < $apart && $oc1 <= $c2 && $c1 <= $oc2} {set free 0; break}
        }

        # nor may it run over a stub of the other kind
        foreach stub $stubs {
            set stub_net [lindex $stub 1]
            if {![kept_apart $net $stub_net]} {continue}
            set c [channel_of $stub]
            if {abs([lindex $stub 2] - $x) < 0.8 && $c1 <= $c && $c <= $c2 + 1} {set free 0; break}
        }
        if {$free} {set placed $x; break}
    }
    if {$placed eq ""} {fail "no column for the riser of $net"}
    lappend risers [list $net $placed $c1 $c2 $channels]
    foreach c $channels {reach $c $net $placed}
}

# ==============================================================================
# Capacitor column
# ==============================================================================

# supply spines at both ends of the rows, VSS outside
set spine(VSS,left)  [list [expr {-2.0 * $rule(spine_width) - 2.0 * $rule(spine_gap)}] [expr {-$rule(spine_width) - 2.0 * $rule(spine_gap)}]]
set spine(VDD,left)  [list [expr {-$rule(spine_width) - $rule(spine_gap)}] [expr {-$rule(spine_gap)}]]
set spine(VDD,right) [list [expr {$right_edge + $rule(spine_gap)}] [expr {$right_edge + $rule(spine_gap) + $rule(spine_width)}]]
set spine(VSS,right) [list [expr {$right_edge + 2.0 * $rule(spine_gap) + $rule(spine_width)}] [expr {$right_edge + 2.0 * $rule(spine_gap) + 2.0 * $rule(spine_width)}]]

# Each top plate is reached from the highest track of its net through its
# own Metal4 lane beside the column.
set lane_x [expr {[lindex $spine(VSS,right) 1] + 1.5}]
set lane 0
foreach {name top bottom w l} $capacitors {
    set found ""
    for {set c 0} {$c <= $row_count} {incr c} {
        if {[info exists extent($c,$top)]} {set found $c}
    }
    if {$found eq ""} {fail "$name: net $top has no track"}
    set cap_channel($name) $found
    set cap_lane($name) [expr {$lane_x + $lane * 1.0}]
    reach $found $top [expr {$cap_lane($name) + 0.3}]
    incr lane
}
set plate_x [expr {$lane_x + $lane * 1.0 + 4.0}]

# ==============================================================================
# Tracks packed
# ==============================================================================

# Nets from below take the lowest tracks, nets from both sides the middle
# ones and nets from above the highest, so that stubs from the two sides
# never overlap. Within the lower and upper groups nets that do not overlap
# share a track.
proc pack {c nets} {
    global extent label_channel
    set spans {}
    foreach net $nets {
        lassign $extent($c,$net) x1 x2
        if {$x2 - $x1 < 0.6} {set x2 [expr {$x1 + 0.6}]}
        if {[info exists label_channel($net)] && $label_channel($net) == $c} {set x1 [expr {$x1 - 0.8}]}
        lappend spans [list $net $x1 $x2]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 1.0} {incr k}
        if {$k == [llength $ends]} {lappend ends $x2} else {lset ends $k $x2}
        lappend result [list $net $k]
    }
    return [list [llength $ends] $result]
}

# Nets met from both sides each get a track of their own. Where a stub from
# below and one from above share a column, the net from below goes lower.
proc order_shared {c nets} {
    global stubs
    foreach net $nets {set before($net) {}}
    foreach low $stubs {
        lassign $low row low_net low_x dy side
        if {$side ne "up" || [channel_of $low] != $c || $low_net ni $nets} {continue}
        foreach high $stubs {
            lassign $high row high_net high_x dy side
            if {$side ne "down" || [channel_of $high] != $c || $high_net ni $nets} {continue}
            if {$high_net ne $low_net && abs($high_x - $low_x) < 0.5 && $low_net ni $before($high_net)} {
                lappend before($high_net) $low_net
            }
        }
    }
    set result {}
    set left $nets
    while {[llength $left]} {
        set next ""
        foreach net $left {
            set ready 1
            foreach other $before($net) {
                if {$other ni $result} {set ready 0}
            }
            if {$ready} {set next $net; break}
        }
        if {$next eq ""} {fail "stubs in channel $c cross each other: $left"}
        lappend result $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    return $result
}

# Each port but the supplies is labelled on a stretch added at the left end
# of its lowest track, where no via sits.
foreach net $ports {
    for {set c 0} {$c <= $row_count} {incr c} {
        if {[info exists extent($c,$net)]} {set label_channel($net) $c; break}
    }
    if {$net ni {VDD VSS} && ![info exists label_channel($net)]} {fail "port $net has no track"}
}

for {set c 0} {$c <= $row_count} {incr c} {
    set lower {}
    set shared {}
    set upper {}
    foreach net $from_below($c) {
        if {$net in $from_above($c)} {lappend shared $net} else {lappend lower $net}
    }
    foreach net $from_above($c) {
        if {$net ni $shared} {lappend upper $net}
    }
    lassign [pack $c [lsort $lower]] lower_count lower_tracks
    set shared_tracks {}
    set k 0
    foreach net [order_shared $c [lsort $shared]] {lappend shared_tracks [list $net $k]; incr k}
    lassign [pack $c [lsort $upper]] upper_count upper_tracks
    set tracks($c) {}
    foreach item $lower_tracks {lappend tracks($c) [lindex $item 0] [lindex $item 1]}
    foreach item $shared_tracks {lappend tracks($c) [lindex $item 0] [expr {$lower_count + [lindex $item 1]}]}
    foreach item $upper_tracks {lappend tracks($c) [lindex $item 0] [expr {$lower_count + $k + [lindex $item 1]}]}
    set track_count($c) [expr {$lower_count + $k + $upper_count}]

    # a free track between a DEM phase and any other signal that runs beside it
    set k 0
    while {$k < $track_count($c) - 1} {
        set split 0
        foreach {net one} $tracks($c) {
            if {$one != $k} {continue}
            foreach {other two} $tracks($c) {
                if {$two != $k + 1 || ![kept_apart $net $other]} {continue}
                lassign $extent($c,$net) a1 a2
                lassign $extent($c,$other) b1 b2
                if {$a1 < $b2 + 1.0 && $b1 < $a2 + 1.0} {set split 1}
            }
        }
        if {$split} {
            set moved {}
            foreach {net one} $tracks($c) {
                lappend moved $net [expr {$one > $k ? $one + 1 : $one}]
            }
            set tracks($c) $moved
            incr track_count($c)
        }
        incr k
    }
}

# ==============================================================================
# Rows and channels stacked
# ==============================================================================

set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    set channel_bottom($c) [expr {$y + $rule(channel_gap)}]
    foreach {net k} $tracks($c) {
        set track_y($c,$net) [expr {$channel_bottom($c) + $k * $rule(track_pitch)}]
    }
    set y [expr {$channel_bottom($c) + max(0, $track_count($c) - 1) * $rule(track_pitch) + $rule(channel_gap)}]
    if {$c == $row_count} {break}
    set rail_y($c) [expr {$y + 0.6}]
    set base($c) [expr {$rail_y($c) + $rule(rail_below)}]
    set y [expr {$base($c) + [lindex $heights $c] + $rule(gate_y) + 0.4}]
}
set top_edge [expr {$y + 0.5}]
for {set c 0} {$c <= $row_count} {incr c} {
    set width [expr {$c < $row_count ? [format %6.1f $row_width($c)] : "   top"}]
    puts [format "row %2d  %s um wide, %2d tracks below for %2d nets" $c $width $track_count($c) [expr {[llength $tracks($c)] / 2}]]
}

proc stub_y {stub} {
    global base
    lassign $stub row net x dy
    return [expr {$base($row) + $dy}]
}

# ==============================================================================
# Devices drawn
# ==============================================================================

foreach item $cells {
    lassign $item row cell name x dy
    lassign [cell_box $cell] x1 y1 x2 y2
    set y [expr {$base($row) + $dy}]
    box values [snap [expr {$x + $x1}]]um [snap [expr {$y + $y1}]]um \
        [snap [expr {$x + $x1}]]um [snap [expr {$y + $y1}]]um
    getcell $cell
    identify $name
}

foreach item $straps {
    lassign $item row x
    rect metal1 [expr {$x - 0.13}] [expr {$rail_y($row) - 0.25}] [expr {$x + 0.13}] [expr {$base($row) + 0.2}]
}
foreach item $covers {
    lassign $item row x1 x2 dy
    rect metal1 $x1 [expr {$rail_y($row) - 0.25}] $x2 [expr {$base($row) + $dy}]
}
foreach item $bars {
    lassign $item row x1 x2 dy
    set y [expr {$base($row) + $dy}]
    if {$x2 > $x1} {rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]}
}

# rails, taps and wells
foreach rail $rails {
    lassign $rail row net x1 x2 type first last
    set y $rail_y($row)
    if {$type eq "n"} {
        rect psd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    } else {
        rect nwell [expr {$x1 - 0.5}] [expr {$y - 0.6}] [expr {$x2 + 0.5}] [expr {$base($row) + [lindex $heights $row] + 0.6}]
        rect nsd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    }
    set rx1 $x1
    set rx2 $x2
    if {$net in {VDD VSS}} {
        if {$first} {set rx1 [lindex $spine($net,left) 0]}
        if {$last} {set rx2 [lindex $spine($net,right) 1]}
    }
    rect metal1 $rx1 [expr {$y - 0.25}] $rx2 [expr {$y + 0.25}]
    if {$net in {VDD VSS}} {
        if {$first} {rect via1 [lindex $spine($net,left) 0] [expr {$y - 0.2}] [lindex $spine($net,left) 1] [expr {$y + 0.2}]}
        if {$last} {rect via1 [lindex $spine($net,right) 0] [expr {$y - 0.2}] [lindex $spine($net,right) 1] [expr {$y + 0.2}]}
    }
}
foreach net {VDD VSS} {
    foreach side {left right} {
        lassign $spine($net,$side) x1 x2
        rect metal2 $x1 0 $x2 $top_edge
    }
}

# ==============================================================================
# Stubs, risers and tracks drawn
# ==============================================================================

set m2_columns {}
foreach stub $stubs {
    lassign $stub row net x dy side
    set c [channel_of $stub]
    set y1 [stub_y $stub]
    set y2 $track_y($c,$net)
    via1 $x $y1 [expr {$side eq "down" ? "down" : "up"}]
    pad via2 $x $y2
    rect metal2 [expr {$x - $rule(stub_width) / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $rule(stub_width) / 2.0}] [expr {max($y1, $y2)}]
    lappend m2_columns [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}
foreach item $rail_points {
    lassign $item row net x
    set y1 $rail_y($row)
    set y2 $track_y($row,$net)
    via1 $x $y1 down
    pad via2 $x $y2
    rect metal2 [expr {$x - $rule(stub_width) / 2.0}] $y2 [expr {$x + $rule(stub_width) / 2.0}] $y1
    lappend m2_columns [list $x $y2 $y1 $net]
}

# stubs of two nets must not meet
set sorted [lsort -real -index 0 $m2_columns]
set count [llength $sorted]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $sorted $i] xa ya1 ya2 net1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $sorted $j] xb yb1 yb2 net2
        if {$xb - $xa >= 0.5} {break}
        if {$net1 ne $net2 && $ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5} {
            fail "stubs of $net1 and $net2 meet at x = $xa"
        }
    }
}

foreach item $risers {
    lassign $item net x c1 c2 channels
    rect metal4 [expr {$x - 0.15}] $track_y($c1,$net) [expr {$x + 0.15}] $track_y($c2,$net)
    foreach c $channels {pad via3 $x $track_y($c,$net)}
}

for {set c 0} {$c <= $row_count} {incr c} {
    foreach {net k} $tracks($c) {
        lassign $extent($c,$net) x1 x2
        if {$x2 - $x1 < 0.6} {set x2 [expr {$x1 + 0.6}]}
        set y $track_y($c,$net)
        set half [expr {$rule(track_width) / 2.0}]
        rect metal3 [expr {$x1 - 0.15}] [expr {$y - $half}] [expr {$x2 + 0.15}] [expr {$y + $half}]
    }
}

# ==============================================================================
# Capacitors drawn
# ==============================================================================

# Capacitors are stacked in the column in the order of their tracks, each
# centred on its track where its neighbours and the block's edges leave room.
# Those on VDD go above those on VSS, because their bottom plates reach the
# two supplies by Metal5 buses in one column, VSS from below and VDD from
# above.
set order {}
foreach bus {VSS VDD} {
    set group {}
    foreach {name top bottom w l} $capacitors {
        if {$bottom ni {VSS VDD}} {fail "$name: bottom plate on $bottom, not on a supply"}
        if {$bottom eq $bus} {lappend group [list $name $top $bottom $w $l $track_y($cap_channel($name),$top)]}
    }
    lappend order {*}[lsort -real -index 5 $group]
}
set widest 0.0
set below 1.0
foreach item $order {
    lassign $item name top bottom w l ty
    if {$w > $widest} {set widest $w}
    set centre($name) [expr {max($below, $ty - $l / 2.0) + $l / 2.0}]
    set below [expr {$centre($name) + $l / 2.0 + 2.0}]
}
set above [expr {$top_edge - 1.0}]
foreach item [lreverse $order] {
    lassign $item name top bottom w l ty
    set centre($name) [expr {min($centre($name), $above - $l / 2.0)}]
    set above [expr {$centre($name) - $l / 2.0 - 2.0}]
}
if {$above < -1.0} {fail "the capacitors do not fit beside the rows"}
set bus_x [expr {$plate_x + $widest + 1.6}]
set tab(VSS) {}
set tab(VDD) {}
foreach item $order {
    lassign $item name top bottom w l ty
    set x $cap_lane($name)
    set cy $centre($name)
    set cx [expr {$plate_x + $w / 2.0}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 1]
    load conveyor
    lassign [cell_box $cell] x1 y1 x2 y2
    box values [snap [expr {$cx + $x1}]]um [snap [expr {$cy + $y1}]]um [snap [expr {$cx + $x1}]]um [snap [expr {$cy + $y1}]]um
    getcell $cell
    identify $name

    # top plate: lane on Metal4, Metal5 island, TopMetal1 strip
    set py [expr {min(max($ty, $cy - $l / 2.0 + 1.2), $cy + $l / 2.0 - 1.2)}]
    pad via3 $x $ty
    rect metal4 [expr {$x - 0.15}] [expr {min($ty, $py)}] [expr {$x + 0.15}] [expr {max($ty, $py)}]
    pad via4 $x $py 0.4
    rect metal5 [expr {$x - 0.3}] [expr {$py - 0.82}] [expr {$x + 1.9}] [expr {$py + 0.82}]
    rect via5 [expr {$x + 0.9}] [expr {$py - 0.5}] [expr {$x + 1.9}] [expr {$py + 0.5}]
    rect metal6 [expr {$x + 0.5}] [expr {$py - 0.82}] [expr {$cx - $w / 2.0 + 0.4}] [expr {$py + 0.82}]

    # bottom plate: Metal5 tab to the bus
    set y1 [expr {$cy - $l / 2.0 - 0.6}]
    set y2 [expr {$cy + $l / 2.0 + 0.6}]
    rect metal5 [expr {$cx + $w / 2.0}] $y1 [expr {$bus_x + 2.0}] $y2
    lappend tab($bottom) $y1 $y2
}

# buses to the spines on Metal3, VSS inside the first row, VDD inside the last
proc bus_strap {net strap_y y1 y2} {
    global bus_x spine
    rect metal5 $bus_x $y1 [expr {$bus_x + 2.0}] $y2
    rect metal4 $bus_x [expr {$strap_y - 1.0}] [expr {$bus_x + 2.0}] [expr {$strap_y + 1.0}]
    rect via4 [expr {$bus_x + 0.2}] [expr {$strap_y - 0.8}] [expr {$bus_x + 1.8}] [expr {$strap_y + 0.8}]
    rect via3 [expr {$bus_x + 0.2}] [expr {$strap_y - 0.3}] [expr {$bus_x + 1.8}] [expr {$strap_y + 0.3}]
    rect metal3 [lindex $spine($net,right) 0] [expr {$strap_y - 0.5}] [expr {$bus_x + 2.0}] [expr {$strap_y + 0.5}]
    rect via2 [expr {[lindex $spine($net,right) 0] + 0.2}] [expr {$strap_y - 0.3}] [expr {[lindex $spine($net,right) 1] - 0.2}] [expr {$strap_y + 0.3}]
}
set last [expr {$row_count - 1}]
set strap(VSS) [expr {$base(0) + 0.5 * [lindex $heights 0]}]
set strap(VDD) [expr {$base($last) + 0.5 * [lindex $heights $last]}]
if {[llength $tab(VSS)] && [llength $tab(VDD)]} {
    if {[lindex $tab(VDD) 0] < [tcl::mathfunc::max {*}$tab(VSS)] + 0.6} {fail "the VDD bottom plates overlap the VSS bus"}
    if {[tcl::mathfunc::max {*}$tab(VSS)] > $strap(VDD) - 1.6} {fail "the VSS bus reaches the VDD strap"}
    if {[lindex $tab(VDD) 0] < $strap(VSS) + 1.6} {fail "the VDD bus reaches the VSS strap"}
}
if {[llength $tab(VSS)]} {
    bus_strap VSS $strap(VSS) [expr {min(0.5, $strap(VSS) - 1.0)}] [tcl::mathfunc::max {*}$tab(VSS)]
}
if {[llength $tab(VDD)]} {
    bus_strap VDD $strap(VDD) [tcl::mathfunc::min {*}$tab(VDD)] [expr {max([tcl::mathfunc::max {*}$tab(VDD)], $strap(VDD) + 1.0)}]
}

# ==============================================================================
# Ports
# ==============================================================================

proc port_label {net layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
}

foreach net $ports {
    if {$net in {VDD VSS}} {
        lassign $spine($net,left) x1 x2
        port_label $net metal2 $x1 1.0 $x2 2.0
        continue
    }
    set c $label_channel($net)
    set x [expr {[lindex $extent($c,$net) 0] - 0.15}]
    set y $track_y($c,$net)
    rect metal3 [expr {$x - 0.8}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    port_label $net metal3 [expr {$x - 0.7}] [expr {$y - 0.1}] [expr {$x - 0.5}] [expr {$y + 0.1}]
}

# inner nets, at the first free place on their lowest possible track
foreach net $probes {
    set placed ""
    for {set c 0} {$c <= $row_count && $placed eq ""} {incr c} {
        if {![info exists track_y($c,$net)]} {continue}
        set vias {}
        foreach stub $stubs {
            if {[lindex $stub 1] eq $net && [channel_of $stub] == $c} {lappend vias [lindex $stub 2]}
        }
        foreach item $rail_points {
            if {[lindex $item 1] eq $net && [lindex $item 0] == $c} {lappend vias [lindex $item 2]}
        }
        foreach item $risers {
            if {[lindex $item 0] eq $net && $c in [lindex $item 4]} {lappend vias [lindex $item 1]}
        }
        foreach {name top bottom w l} $capacitors {
            if {$top eq $net && $cap_channel($name) == $c} {lappend vias $cap_lane($name)}
        }
        lassign $extent($c,$net) x1 x2
        if {$x2 - $x1 < 0.6} {set x2 [expr {$x1 + 0.6}]}
        for {set x $x1} {$x <= $x2 && $placed eq ""} {set x [expr {$x + 0.05}]} {
            set free 1
            foreach via $vias {
                if {abs($via - $x) < 0.3} {set free 0; break}
            }
            if {$free} {set placed [list $x $track_y($c,$net)]}
        }
    }
    if {$placed eq ""} {fail "no free place on a track of $net for its label"}
    lassign $placed x y
    port_label $net metal3 [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
}

# ==============================================================================
# Output
# ==============================================================================

file mkdir build/layout
select top cell
puts "conveyor: [box values]"
gds write build/layout/conveyor.gds
quit -noprompt
