# ------------------------------------------------------------------------------
# integrator1.tcl    Layout of the first integrator
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes (total width in um, length in um, pieces, fingers per piece)
# ------------------------------------------------------------------------------

set size(MP1)   {400   1.2  2 20}
set size(MP2)   {400   1.2  2 20}
set size(MP3)   {160   4    4  4}
set size(MP4)   {160   4    4  4}
set size(MP5)   {80    0.5  1  8}
set size(MP6)   {80    0.5  1  8}
set size(MN3)   {80    2    2  4}
set size(MN4)   {80    2    2  4}
set size(MN5)   {160   1    2  8}
set size(MN1)   {396   12   2  6}
set size(MN2)   {396   12   2  6}
set size(MPB)   {20    1    1  2}
set size(MPT)   {160   1    1 16}
set size(MPN)   {10    1    1  1}
set size(MPC)   {10    1    1  1}
set size(MPCD)  {10    0.5  1  1}
set size(MNB)   {36    12   1  2}
set size(MNS)   {36    12   1  2}
set size(MNCD)  {20    2    1  2}
set size(MPG)   {10    2    1  1}

set gain_switch     {100  0.15 1 10}
set offset_switch   {200  0.15 1 20}
set inverter_pmos   {2    0.13 1  1}
set inverter_nmos   {1    0.13 1  1}

# Resistor strings (total length, width, pieces)
set string(RBAL)    {193   1   10}
set string(RBN)     {160   1    8}
set string(RBP)     {114   1    5}
set string(RBY)     {136   1    8}
set string(RGL)     {276   0.5 12}

set unit_w          1
set unit_l          23.3
set zero_l          7.5

set rin_units       19
set rdac_units      12
set roff_units      8
set roff_half       2
set roff_strip_w    16

# Chain segments, bit, width and strips in parallel
set gain_segments   {6 1     1   5 2.01  1   4 4.035 1   3 8.085 1
                     2 8.085 2   1 8.085 4   0 8.085 8}
set offset_segments {6 1.505 1   5 3.025 1   4 6.06  1   3 12.13 1
                     2 12.13 2   1 12.13 4   0 12.13 8}

# Lowest offset bit in the gain chain's row
set offset_split    3

set cap_units       4
set cap_side        47.85

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set device_gap      1.0
set track_pitch     0.52
set track_width     0.24
set stub_width      0.26
set trunk_pitch     0.8
set trunk_width     0.3
set channel_margin  0.6
set well_margin     1.0
set well_space      1.0

set ports {vdda vssa rail vref vcm dac1 bias
           trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1
           trim_gain0 trim_offset6 trim_offset5 trim_offset4 trim_offset3
           trim_offset2 trim_offset1 trim_offset0 sum1 sum1_amp out1}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_at {name} {
    findlabel $name
    set b [box values]
    return [lrange $b 0 1]
}

proc bounds {instance} {
    select cell $instance
    set b [box values]
    select clear
    return $b
}

# ------------------------------------------------------------------------------
# Row items
# ------------------------------------------------------------------------------

# Each item is {kind name parameters nets}. A MOS item's nets are
# {drain gate source}, a resistor's {top bottom}, a tap's {net}.

proc mos_items {kind name spec nets} {
    lassign $spec width length pieces fingers
    set items {}
    for {set p 0} {$p < $pieces} {incr p} {
        set piece [expr {$pieces > 1 ? "${name}_[string index abcdefgh $p]" : $name}]
        set finger_w [expr {$width / double($pieces * $fingers)}]
        lappend items [list $kind $piece [list w $finger_w l $length nf $fingers] $nets]
    }
    return $items
}

proc dummy {kind name length rail} {
    return [list $kind $name [list w 2 l $length nf 1] [list $rail $rail $rail]]
}

set tap_count 0

proc tap {kind net} {
    return [list $kind T[incr ::tap_count] {} $net]
}

proc resistor {name length nets {width ""}} {
    if {$width eq ""} {set width $::unit_w}
    return [list rppd $name [list w $width l $length] $nets]
}

# ------------------------------------------------------------------------------
# Placement and terminals
# ------------------------------------------------------------------------------

set terminals {}

proc place_item {item x y} {
    lassign $item kind name parameters nets
    box $x $y $x $y
    switch $kind {
        nmos - pmos {
            magic::gencell sg13g2::sg13_lv_$kind $name {*}$parameters \
                guard 0 topc 1 botc 0 conn_gates 1 viasrc 80 viadrn 80
        }
        rppd {
            set drawn $parameters
            set stretch {}
            foreach {key direction} {w e l n} {
                set value [dict get $parameters $key]
                if {round($value / 0.005) % 2} {
                    dict set drawn $key [snap [expr {$value - 0.005}]]
                    lappend stretch $direction
                }
            }
            magic::gencell sg13g2::rppd $name {*}$drawn bar 0 guard 0
            if {$stretch ne ""} {stretch_cell [instance list celldef $name] $stretch}
        }
        ntap - ptap {
            set tap tap_$kind
            if {[cellname list exists $tap] == 0} {
                set contact [expr {$kind eq "ntap" ? "nsc" : "psc"}]
                set implant [expr {$kind eq "ntap" ? "nsd" : "psd"}]
                cellname create $tap
                pushstack $tap
                rect $implant 0 0 1.2 1.2
                rect $contact 0.3 0.3 0.9 0.9
                rect via1 0.5 0.5 0.7 0.7
                rect m2 0.47 0.3 0.73 0.9
                box 0.6 0.6 0.6 0.6
                label T c m2
                port make
                popstack
            }
            box $x $y $x $y
            getcell $tap
            identify $name
        }
    }
    return [bounds $name]
}

# The kit's resistor generator draws the body about its centre, so a width
# or length of an odd number of grid steps comes out one step larger. Such a
# resistor is generated one step smaller, and the right or upper half of its
# cell is then stretched by one step.
set stretched {}

proc stretch_cell {cell directions} {
    if {$cell in $::stretched} return
    lappend ::stretched $cell
    load $cell
    foreach direction $directions {
        select top cell
        lassign [box values] x1 y1 x2 y2
        if {$direction eq "e"} {
            box [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
        } else {
            box [expr {$x1 - 1}] [expr {($y1 + $y2) / 2.0}] [expr {$x2 + 1}] [expr {$y2 + 1}]
        }
        select area
        stretch $direction 0.005
        select clear
    }
    load integrator1
}

proc register {net x y direction row} {
    lappend ::terminals [list $net $x [expr {$y - $row * $::row_spread}] $direction $row]
}

proc item_terminals {item row} {
    lassign $item kind name parameters nets
    switch $kind {
        nmos - pmos {
            lassign $nets drain gate source
            set fingers [dict get $parameters nf]
            set width [dict get $parameters w]
            set suffix [expr {$fingers == 1 ? "" : "0"}]
            lassign [label_at $name/D$suffix] x0 yc
            lassign [label_at $name/S[expr {$fingers == 1 ? "" : "1"}]] x1 yc
            lassign [label_at $name/G] xg yg
            set pitch [expr {$x1 - $x0}]
            set bottom [expr {$yc - 0.4 * $width + 0.1}]
            for {set k 0} {$k <= $fingers} {incr k} {
                set net [expr {$k % 2 == 0 ? $drain : $source}]
                register $net [expr {$x0 + $k * $pitch}] $bottom -1 $row
            }
            register $gate $xg $yg 1 $row
        }
        rppd {
            lassign $nets top bottom
            lassign [label_at $name/R1] xt yt
            lassign [label_at $name/R2] xb yb
            register $top $xt $yt 1 $row
            register $bottom $xb $yb -1 $row
        }
        ntap - ptap {
            lassign [label_at $name/T] xt yt
            register [lindex $nets 0] $xt [expr {$yt - 0.2}] -1 $row
        }
    }
}

# Every row is first placed far from the others, so that the channels can
# be sized from the terminals' x positions before the rows are moved.

set rows {}
set row_spread 1000

# A row holds items, and markers {well NET} that start an n-well segment
# (NET "" ends it). An item's optional fifth field is the least pitch it
# takes, so that two rows of small devices line up.
proc place_row {items x0 {well ""}} {
    set row [llength $::rows]
    set y [expr {$row * $::row_spread}]
    set x $x0
    set height 0
    set segments {}
    set start $x0
    foreach item $items {
        if {[lindex $item 0] eq "well"} {
            if {$well ne ""} {lappend segments [list $well $start [expr {$x - $::device_gap}]]}
            if {$x > $x0} {set x [expr {$x + 2 * $::well_margin + $::well_space}]}
            set well [lindex $item 1]
            set start $x
            continue
        }
        lassign [place_item $item $x $y] llx lly urx ury
        set pitch [expr {max($urx - $x, [lindex $item 4] eq "" ? 0 : [lindex $item 4])}]
        set x [expr {$x + $pitch + $::device_gap}]
        set height [expr {max($height, $ury - $y)}]
        item_terminals $item $row
    }
    if {$well ne ""} {lappend segments [list $well $start [expr {$x - $::device_gap}]]}
    lappend ::rows [dict create items $items x0 $x0 x1 [expr {$x - $::device_gap}] \
                        height $height wells $segments]
    return $row
}

proc in_slot {width items} {
    set slotted {}
    foreach item $items {lappend slotted [concat [lrange $item 0 3] [list $width]]}
    return $slotted
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) integrator1
load integrator1

# ------------------------------------------------------------------------------
# Input, DAC and offset units in common centroid, bias strings
# ------------------------------------------------------------------------------

# Half of the array from its edge to its centre, mirrored about one centre
# unit of Rin, so that all three strings share one centroid.
proc centroid_order {counts} {
    set total 0
    foreach {key count} $counts {incr total $count}
    foreach {key count} $counts {set share($key) 0.0}
    set half {}
    for {set i 0} {$i < $total} {incr i} {
        set best ""
        foreach {key count} $counts {
            set share($key) [expr {$share($key) + double($count) / $total}]
            if {$best eq "" || $share($key) > $share($best)} {set best $key}
        }
        set share($best) [expr {$share($best) - 1.0}]
        lappend half $best
    }
    return $half
}

set half [centroid_order [list rin [expr {$rin_units / 2}] \
                               rdac [expr {$rdac_units / 2}] \
                               roff [expr {($roff_units + $roff_half) / 2}]]]
set order [concat $half rin [lreverse $half]]

# Nodes of each string in order, and the units that lie between them
set string_nodes(rin)  [list rail]
for {set k 1} {$k < $rin_units} {incr k} {lappend string_nodes(rin) rin_$k}
lappend string_nodes(rin) gain7
set string_nodes(rdac) [list dac1]
for {set k 1} {$k < $rdac_units} {incr k} {lappend string_nodes(rdac) rdac_$k}
lappend string_nodes(rdac) sum1
set string_nodes(roff) [list roff_top]
for {set k 1} {$k <= $roff_units} {incr k} {lappend string_nodes(roff) roff_$k}

proc string_items {order} {
    set items {}
    foreach key {rin rdac roff} {set used($key) 0}
    foreach key $order {
        set k $used($key)
        incr used($key)
        set nodes $::string_nodes($key)
        if {$key eq "roff" && $k >= $::roff_units} {
            set from roff_$::roff_units
            set to vssa
            set flip [expr {$::roff_units % 2}]
        } else {
            set from [lindex $nodes $k]
            set to [lindex $nodes [expr {$k + 1}]]
            set flip [expr {$k % 2}]
        }
        set nets [expr {$flip ? [list $to $from] : [list $from $to]}]
        lappend items [resistor R${key}_[expr {$k + 1}] $::unit_l $nets]
    }
    return $items
}

proc pieces {name from to} {
    lassign $::string($name) length width count
    set items {}
    set node $from
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? $to : "${name}_$k"}]
        set nets [expr {$k % 2 ? [list $node $next] : [list $next $node]}]
        lappend items [resistor ${name}_p$k [snap [expr {$length / double($count)}]] $nets $width]
        set node $next
    }
    return $items
}

proc unit_dummy {name} {
    return [resistor $name $::unit_l {vssa vssa}]
}

set row0 [list [tap ptap vssa]]
foreach k {1 2} {lappend row0 [unit_dummy Rdummy_l$k]}
set row0 [concat $row0 [string_items $order]]
foreach k {1 2} {lappend row0 [unit_dummy Rdummy_r$k]}
lappend row0 [resistor ROFF11 $unit_l {offset0 roff_top} $roff_strip_w] [tap ptap vssa]
set row0 [concat $row0 \
    [pieces RBAL vref out1] \
    [pieces RBN rbn vssa] \
    [pieces RBP vdda rbp] \
    [pieces RBY vby vbnc] \
    [pieces RGL gate_level vref] \
    [list [resistor RZ $zero_l {c1_bottom out1}] [tap ptap vssa]]]
place_row $row0 0

# ------------------------------------------------------------------------------
# Trim chain segments
# ------------------------------------------------------------------------------

# Bit b runs from node b + 1 to its segment node. Strips of one bit lie
# side by side in parallel.
proc chain_items {prefix name top segments} {
    set items {}
    foreach {bit width strips} $segments {
        set from [expr {$bit == 6 ? $top : "${name}[expr {$bit + 1}]"}]
        for {set k 1} {$k <= $strips} {incr k} {
            lappend items [resistor ${prefix}${bit}_$k $::unit_l \
                               [list $from ${name}_seg$bit] $width]
        }
    }
    return $items
}

set split [expr {3 * ([lsearch [lmap {bit width strips} $offset_segments {set bit}] $offset_split] + 1)}]
set offset_upper [lrange $offset_segments 0 [expr {$split - 1}]]
set offset_lower [lrange $offset_segments $split end]

place_row [concat [list [tap ptap vssa] [unit_dummy RGdummy_l]] \
               [chain_items RG gain gain7 $gain_segments] \
               [list [unit_dummy RGdummy_r] [tap ptap vssa] [unit_dummy ROdummy_l]] \
               [chain_items RO offset sum1 $offset_upper] \
               [list [unit_dummy ROdummy_m] [tap ptap vssa]]] 0
place_row [concat [list [tap ptap vssa] [unit_dummy ROdummy_n]] \
               [chain_items RO offset sum1 $offset_lower] \
               [list [unit_dummy ROdummy_r] [tap ptap vssa]]] 0

# ------------------------------------------------------------------------------
# Trim gate drivers and switches
# ------------------------------------------------------------------------------

# Bit b's segment switch joins its segment node to node b, and its bypass
# joins node b + 1 to node b. The lowest node of the gain chain is sum1 and
# that of the offset chain is offset0, at ROFF11.
proc switch_items {name tag top bottom spec} {
    set items {}
    foreach bit {6 5 4 3 2 1 0} {
        set from [expr {$bit == 6 ? $top : "${name}[expr {$bit + 1}]"}]
        set source [expr {$bit == 0 ? $bottom : "${name}$bit"}]
        lappend items {*}[mos_items nmos MS$tag$bit $spec [list ${name}_seg$bit ${name}_on$bit $source]]
        lappend items {*}[mos_items nmos MB$tag$bit $spec [list $from ${name}_off$bit $source]]
        if {$bit % 2 == 0} {lappend items [tap ptap vssa]}
    }
    return $items
}

# The drivers' two rows line up device for device, both chains' PMOS in
# n-wells on gate_level. The gain switches follow the NMOS drivers.
set driver_pitch 1.5
set row_nmos {}
set row_pmos {}
foreach chain {gain offset} pin {trim_gain trim_offset} tag {G O} {
    lappend row_nmos [list well ""] [tap ptap vssa]
    lappend row_pmos [list well gate_level] [tap ntap gate_level]
    foreach bit {6 5 4 3 2 1 0} {
        lappend row_nmos {*}[in_slot $driver_pitch [concat \
            [mos_items nmos MNI$tag${bit}a $inverter_nmos [list ${chain}_off$bit $pin$bit vssa]] \
            [mos_items nmos MNI$tag${bit}b $inverter_nmos [list ${chain}_on$bit ${chain}_off$bit vssa]]]]
        lappend row_pmos {*}[in_slot $driver_pitch [concat \
            [mos_items pmos MPI$tag${bit}a $inverter_pmos [list ${chain}_off$bit $pin$bit gate_level]] \
            [mos_items pmos MPI$tag${bit}b $inverter_pmos [list ${chain}_on$bit ${chain}_off$bit gate_level]]]]
        if {$bit % 2 == 0} {
            lappend row_nmos [tap ptap vssa]
            lappend row_pmos [tap ntap gate_level]
        }
    }
}
lappend row_nmos [list well ""] [tap ptap vssa] {*}[switch_items gain G gain7 sum1 $gain_switch]
place_row $row_nmos 0
place_row $row_pmos 0
place_row [concat [list [tap ptap vssa]] [switch_items offset O sum1 offset0 $offset_switch]] 0

# ------------------------------------------------------------------------------
# OTA1
# ------------------------------------------------------------------------------

lassign [mos_items nmos MN1 $size(MN1) {f1 vbn vssa}] mn1a mn1b
lassign [mos_items nmos MN2 $size(MN2) {f2 vbn vssa}] mn2a mn2b
set ota_first [llength $rows]
set ring_taps [list T[expr {$tap_count + 1}] T[expr {$tap_count + 3}]]
place_row [list [tap ptap vssa] $mn1a [tap ptap vssa] $mn2a [tap ptap vssa] \
               {*}[mos_items nmos MNB $size(MNB) {vbn vbn vssa}] [tap ptap vssa]] 0
place_row [list [tap ptap vssa] $mn2b [tap ptap vssa] $mn1b [tap ptap vssa] \
               {*}[mos_items nmos MNS $size(MNS) {vbpc vbn vssa}] [tap ptap vssa]] 0

lassign [mos_items nmos MN3 $size(MN3) {y vbnc f1}] mn3a mn3b
lassign [mos_items nmos MN4 $size(MN4) {out1 vbnc f2}] mn4a mn4b
set l3 [lindex $size(MN3) 1]
place_row [list [tap ptap vssa] [dummy nmos DN1 $l3 vssa] $mn3a $mn4a $mn4b $mn3b \
               [dummy nmos DN2 $l3 vssa] [tap ptap vssa] \
               {*}[mos_items nmos MN5 $size(MN5) {x vby y}] \
               {*}[mos_items nmos MNCD $size(MNCD) {vbnc vbnc rbn}] \
               [tap ptap vssa] [list well vdda] [tap ntap vdda] \
               {*}[mos_items pmos MPB  $size(MPB)  {bias bias vdda}] \
               {*}[mos_items pmos MPT  $size(MPT)  {tail bias vdda}] [tap ntap vdda] \
               {*}[mos_items pmos MPN  $size(MPN)  {vbn bias vdda}] \
               {*}[mos_items pmos MPC  $size(MPC)  {vby bias vdda}] \
               {*}[mos_items pmos MPCD $size(MPCD) {vbpc vbpc rbp}] \
               {*}[mos_items pmos MPG  $size(MPG)  {gate_level bias vdda}] [tap ntap vdda] \
               {*}[mos_items pmos MP5  $size(MP5)  {x vbpc t1}] \
               {*}[mos_items pmos MP6  $size(MP6)  {out1 vbpc t2}] [tap ntap vdda]] 0

# The input quad sits in its own n-well on tail, beside the mirror halves
lassign [mos_items pmos MP1 $size(MP1) {f1 vcm tail}] mp1a mp1b
lassign [mos_items pmos MP2 $size(MP2) {f2 sum1_amp tail}] mp2a mp2b
set mp3 [mos_items pmos MP3 $size(MP3) {t1 x vdda}]
set mp4 [mos_items pmos MP4 $size(MP4) {t2 x vdda}]
set l5 [lindex $size(MP3) 1]
foreach half {0 1} quad [list [list $mp1a $mp2a] [list $mp2b $mp1b]] {
    set row [list [tap ntap tail] [lindex $quad 0] [tap ntap tail] [lindex $quad 1] [tap ntap tail]]
    lappend row [list well vdda] [tap ntap vdda] [dummy pmos DP[expr {2 * $half + 1}] $l5 vdda]
    foreach k {0 1} {
        set pieces [list [lindex $mp3 [expr {2 * $half + $k}]] [lindex $mp4 [expr {2 * $half + $k}]]]
        if {($k + $half) % 2} {set pieces [lreverse $pieces]}
        lappend row [lindex $pieces 0] [tap ntap vdda] [lindex $pieces 1] [tap ntap vdda]
    }
    lappend row [dummy pmos DP[expr {2 * $half + 2}] $l5 vdda] [tap ntap vdda]
    place_row $row 0 tail
}
set ota_last [expr {[llength $rows] - 1}]

# ------------------------------------------------------------------------------
# Channels between the rows
# ------------------------------------------------------------------------------

set row_count [llength $rows]

foreach terminal $terminals {
    lassign $terminal net x y direction row
    set channel [expr {$direction < 0 ? $row : $row + 1}]
    set side [expr {$direction < 0 ? "above" : "below"}]
    dict lappend channel_x($channel) $net $x
    dict lappend channel_side($channel) $net $side
    dict lappend net_channels $net $channel
    dict lappend net_x $net $x
}

# Trunks on Metal4 join a net's tracks in several channels. Ports get one
# too, reaching down to the lower edge, where they are labelled.
set trunk_x {}
set trunk_span {}

proc trunk_free {x low high} {
    dict for {net other} $::trunk_x {
        lassign [dict get $::trunk_span $net] other_low other_high
        if {abs($other - $x) < $::trunk_pitch && $other_low <= $high && $low <= $other_high} {
            return 0
        }
    }
    return 1
}

proc add_trunk {net {x ""}} {
    set channels [lsort -integer -unique [dict get $::net_channels $net]]
    set low [lindex $channels 0]
    set high [lindex $channels end]
    if {$net in $::ports} {set low 0}
    if {$x eq ""} {
        set xs [dict get $::net_x $net]
        set x [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        for {set k 0} {![trunk_free $x $low $high]} {incr k} {
            set x [snap [expr {$x + ($k % 2 ? 1 : -1) * ($k + 1) * $::trunk_pitch / 2.0}]]
        }
    }
    dict set ::trunk_x $net $x
    dict set ::trunk_span $net [list $low $high]
}

# C1 sits at the right over the trim switches. sum1 and c1_bottom reach
# its plates from trunks just left of it, and sum1_amp runs beside sum1.
set right_edge 0
foreach r $rows {set right_edge [expr {max($right_edge, [dict get $r x1])}]}
set cap_pitch [expr {$cap_side + 1.2 + 1.5}]
set cap_columns [expr {int(ceil(sqrt($cap_units)))}]
set cap_rows [expr {int(ceil(double($cap_units) / $cap_columns))}]
set cap_x0 [snap [expr {$right_edge - $cap_columns * $cap_pitch + 1.5}]]

add_trunk sum1 [expr {$cap_x0 - 3.0}]
add_trunk sum1_amp [expr {$cap_x0 - 3.0 - $trunk_pitch}]
add_trunk c1_bottom [expr {$cap_x0 - 3.0 - 2 * $trunk_pitch}]
foreach net {sum1 c1_bottom} {dict set trunk_span $net [list 0 [llength $rows]]}
dict for {net channels} $net_channels {
    if {[dict exists $trunk_x $net]} continue
    if {[llength [lsort -unique $channels]] > 1 || $net in $ports} {add_trunk $net}
}

# Tracks on Metal3, packed left to right. Nets reached only from below
# take the lowest slots and nets reached only from above the highest.
# A net reached from both sides lies between them, and lies below every
# such net whose stub from above would pass beside its own stub from below.
proc stacked_order {channel nets} {
    set clearance [expr {$::stub_width + 0.25}]
    set order {}
    while {[llength $nets] > 0} {
        set chosen ""
        foreach net $nets {
            set blocked 0
            foreach other $nets {
                if {$other eq $net} continue
                foreach xa [dict get $::below_x($channel) $other] {
                    foreach xb [dict get $::above_x($channel) $net] {
                        if {abs($xa - $xb) < $clearance} {set blocked 1}
                    }
                }
            }
            if {!$blocked} {set chosen $net; break}
        }
        if {$chosen eq ""} {
            puts "warning: stubs cross in channel $channel among $nets"
            set chosen [lindex $nets 0]
        }
        lappend order $chosen
        set nets [lsearch -all -inline -exact -not $nets $chosen]
    }
    return $order
}

for {set channel 0} {$channel <= $row_count} {incr channel} {
    set spans {}
    set below_x($channel) {}
    set above_x($channel) {}
    set both {}
    if {[info exists channel_x($channel)]} {
        dict for {net xs} $channel_x($channel) {
            foreach x $xs side [dict get $channel_side($channel) $net] {
                dict lappend ${side}_x($channel) $net $x
            }
            if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
            set sides [lsort -unique [dict get $channel_side($channel) $net]]
            set band [expr {$sides eq "below" ? 0 : ($sides eq "above" ? 2 : 1)}]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
            lappend spans [list $band $x1 $x2 $net]
            if {$band == 1} {lappend both $net}
            set extent($net) [list $x1 $x2]
        }
    }
    foreach net $both {
        foreach side {below above} {
            if {![dict exists [set ${side}_x($channel)] $net]} {dict set ${side}_x($channel) $net {}}
        }
    }
    set slot_count 0
    foreach band {0 2} {
        if {$band == 2} {
            foreach net [stacked_order $channel $both] {
                dict set track($channel) $net [concat $slot_count $extent($net)]
                incr slot_count
            }
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span span_band x1 x2 net
            if {$span_band != $band} continue
            set slot -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] < $x1 - 0.3} {set slot $k; break}
            }
            if {$slot < 0} {set slot [llength $ends]; lappend ends $x2} \
            else {lset ends $slot $x2}
            dict set track($channel) $net [list [expr {$slot_count + $slot}] $x1 $x2]
        }
        incr slot_count [llength $ends]
    }
    set height [expr {2 * $channel_margin + $slot_count * $track_pitch}]
    set channel_height($channel) [expr {max($height, 3.0)}]
}

# Guard ring around OTA1, in the channels below and above its rows
set ring_band 2.0
set channel_height($ota_first) [expr {$channel_height($ota_first) + $ring_band}]
set ring_channel [expr {$ota_last + 1}]
set channel_height($ring_channel) [expr {$channel_height($ring_channel) + $ring_band + $well_margin}]

# Substrate ties across the ring above each of OTA1's two rows of 33 um NMOS
# fingers, so that no part of an N+ active lies more than 20 um from a tie
# (LU.b): each row of fingers then has a tie below and above it. A tie lies
# at the foot of its channel, below the tracks and clear of the n-wells.
set tie_channels [list [expr {$ota_first + 1}] [expr {$ota_first + 2}]]
foreach channel $tie_channels {
    set channel_height($channel) [expr {$channel_height($channel) + $ring_band}]
}

# ------------------------------------------------------------------------------
# Final row positions
# ------------------------------------------------------------------------------

set y 0
for {set row 0} {$row < $row_count} {incr row} {
    set channel_base($row) $y
    set y [expr {$y + $channel_height($row)}]
    set base($row) [snap $y]
    set y [expr {$base($row) + [dict get [lindex $rows $row] height]}]
}
set channel_base($row_count) $y

for {set row 0} {$row < $row_count} {incr row} {
    foreach item [dict get [lindex $rows $row] items] {
        set shift [expr {$base($row) - $row * $row_spread}]
        select cell [lindex $item 1]
        move [expr {$shift < 0 ? "s" : "n"}] [expr {abs($shift)}]
    }
}
select clear

proc track_y {channel net} {
    set slot [lindex [dict get $::track($channel) $net] 0]
    set floor [expr {$channel in $::tie_channels ? $::ring_band : 0}]
    return [expr {$::channel_base($channel) + $floor + $::channel_margin + ($slot + 0.5) * $::track_pitch}]
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

set half_track [expr {$track_width / 2.0}]
set half_stub [expr {$stub_width / 2.0}]
set half_trunk [expr {$trunk_width / 2.0}]

foreach terminal $terminals {
    lassign $terminal net x y direction row
    set channel [expr {$direction < 0 ? $row : $row + 1}]
    set y [expr {$y + $base($row)}]
    set ty [track_y $channel $net]
    set end [expr {$ty + $direction * 0.15}]
    rect m2 [expr {$x - $half_stub}] $y [expr {$x + $half_stub}] $end
    dict lappend landing $channel,$net $x
}

# Stubs of one net that land close together share a via and are bridged
dict for {key xs} $landing {
    lassign [split $key ,] channel net
    set ty [track_y $channel $net]
    set last ""
    foreach x [lsort -real $xs] {
        if {$last ne "" && $x - $last < 0.5} {
            rect m2 $last [expr {$ty - 0.15}] $x [expr {$ty + 0.15}]
            continue
        }
        cut via2 $x $ty
        set last $x
    }
}

for {set channel 0} {$channel <= $row_count} {incr channel} {
    if {![info exists track($channel)]} continue
    dict for {net span} $track($channel) {
        lassign $span slot x1 x2
        set ty [track_y $channel $net]
        rect m3 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
        if {[dict exists $trunk_x $net]} {cut via3 [dict get $trunk_x $net] $ty}
    }
}

dict for {net x} $trunk_x {
    set ys {}
    foreach channel [lsort -unique [dict get $net_channels $net]] {lappend ys [track_y $channel $net]}
    set low [expr {[tcl::mathfunc::min {*}$ys] - $half_track}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $half_track}]
    if {$net in $ports} {set low 0}
    rect m4 [expr {$x - $half_trunk}] $low [expr {$x + $half_trunk}] $high
}

# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------

for {set row 0} {$row < $row_count} {incr row} {
    set r [lindex $rows $row]
    foreach segment [dict get $r wells] {
        lassign $segment net x1 x2
        set low [expr {$base($row) - $well_margin}]
        set high [expr {$base($row) + [dict get $r height] + $well_margin}]
        if {$row > 0} {
            foreach below [dict get [lindex $rows [expr {$row - 1}]] wells] {
                lassign $below other bx1 bx2
                if {$other eq $net && $bx1 < $x2 && $x1 < $bx2} {set low $channel_base($row)}
            }
        }
        rect nwell [expr {$x1 - $well_margin}] $low [expr {$x2 + $well_margin}] $high
    }
}

# ------------------------------------------------------------------------------
# Guard ring around OTA1
# ------------------------------------------------------------------------------

# A bar of the ring: p+ active under Metal1, contacted along its length
proc ring_bar {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

set ring_left [expr {-$well_margin - 2.0}]
set ring_right 0
for {set row $ota_first} {$row <= $ota_last} {incr row} {
    set ring_right [expr {max($ring_right, [dict get [lindex $rows $row] x1])}]
}
set ring_right [expr {$ring_right + $well_margin + 2.0}]
set ring_bottom [expr {$base($ota_first) - 1.7}]
set ring_top [expr {$channel_base($ring_channel) + $channel_height($ring_channel) - 0.7}]

foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1.0}] \
        $ring_left [expr {$ring_top - 1.0}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 1.0}] $ring_top \
        [expr {$ring_right - 1.0}] $ring_bottom $ring_right $ring_top] {
    ring_bar $x1 $y1 $x2 $y2
}

# Each tie runs from the ring's left side to its right side, 0.7 um above
# the row below it, as the ring's lower side lies 0.7 um below its row.
foreach channel $tie_channels {
    set tie_bottom [expr {$channel_base($channel) + 0.7}]
    ring_bar $ring_left $tie_bottom $ring_right [expr {$tie_bottom + 1.0}]
}

# The ring joins vssa where the stubs of the outer taps cross it
foreach tap $ring_taps {
    lassign [label_at $tap/T] x y
    cut via1 $x [expr {$ring_bottom + 0.5}]
}

# ------------------------------------------------------------------------------
# C1
# ------------------------------------------------------------------------------

cellname create cmim_unit
pushstack cmim_unit
box 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_side l $cap_side]]
popstack

set cap_y0 [snap [expr {$base(1) - 4.0}]]
set unit_box {}
for {set k 0} {$k < $cap_units} {incr k} {
    set x [expr {$cap_x0 + ($k % $cap_columns) * $cap_pitch}]
    set y [expr {$cap_y0 + ($k / $cap_columns) * $cap_pitch}]
    box $x $y $x $y
    getcell cmim_unit
    identify C1_$k
    lappend unit_box [bounds C1_$k]
}
lassign [lindex $unit_box 0] cx1 cy1
set ex2 [tcl::mathfunc::max {*}[lmap b $unit_box {lindex $b 2}]]
set ey2 [tcl::mathfunc::max {*}[lmap b $unit_box {lindex $b 3}]]

# Bottom plates joined on Metal5 across the gaps, top plates on TopMetal1
rect m5 $cx1 $cy1 $ex2 $ey2
lassign [label_at C1_0/C1] tx ty
rect m6 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + ($cap_columns - 1) * $cap_pitch + 1.0}] \
        [expr {$ty + 1.0}]
for {set c 0} {$c < $cap_columns} {incr c} {
    set x [expr {$tx + $c * $cap_pitch}]
    rect m6 [expr {$x - 1.0}] [expr {$ty - 1.0}] [expr {$x + 1.0}] \
            [expr {$ty + ($cap_rows - 1) * $cap_pitch + 1.0}]
}

# sum1 drops from TopMetal1 to its trunk through an island of Metal5
set sum1_x [dict get $trunk_x sum1]
set plate_x [dict get $trunk_x c1_bottom]
set island_y [expr {$ty}]
rect m6 [expr {$sum1_x - 1.0}] [expr {$island_y - 1.0}] $tx [expr {$island_y + 1.0}]
rect m5 [expr {$sum1_x - 0.7}] [expr {$island_y - 0.7}] [expr {$sum1_x + 0.7}] [expr {$island_y + 0.7}]
rect via5 [expr {$sum1_x - 0.31}] [expr {$island_y - 0.31}] [expr {$sum1_x + 0.31}] [expr {$island_y + 0.31}]
cut via4 $sum1_x $island_y
set trunk_reach(sum1) $island_y

set plate_y [expr {$island_y + 6.0}]
rect m5 [expr {$plate_x - 0.5}] [expr {$plate_y - 1.0}] $cx1 [expr {$plate_y + 1.0}]
cut via4 $plate_x $plate_y
set trunk_reach(c1_bottom) $plate_y

foreach net {sum1 c1_bottom} {
    set x [dict get $trunk_x $net]
    set low [track_y [lindex [lsort -integer [dict get $net_channels $net]] 0] $net]
    rect m4 [expr {$x - $half_trunk}] $low [expr {$x + $half_trunk}] [expr {$trunk_reach($net) + 0.5}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 0
foreach net $ports {
    set x [dict get $trunk_x $net]
    box [snap [expr {$x - $half_trunk}]] 0 [snap [expr {$x + $half_trunk}]] 0.6
    label $net c m4
    port make [incr index]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "integrator1 core %.1f x %.1f um, %.0f um2" \
          [expr {$urx - $llx}] [expr {$ury - $lly}] [expr {($urx - $llx) * ($ury - $lly)}]]

gds write build/integrator1.gds
quit -noprompt
