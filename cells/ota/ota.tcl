# OTA layout

# Print a refusal and leave Magic, which would otherwise wait at its prompt after an error.
proc refuse {message} {
    puts stderr "ota.tcl: $message"
    quit -noprompt
}

# read the design point
# OTA_BUILD names another build folder, such as a validation point's
set output build/ota
if {[info exists env(OTA_BUILD)]} {
    set output $env(OTA_BUILD)
}
set parameters $output/design.tcl
if {![file exists $parameters]} {
    refuse "$parameters is missing, run kelmo emit first"
}
source $parameters
file mkdir $output
puts "ota.tcl: drawing $dp(cell) from $parameters"

# set up the edit cell
snap internal
drc off
cellname create $dp(cell)
load $dp(cell)
box values 0 0 0 0

# snap to the grid

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snapped $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# draw vias

# Widen metal1 along its run at each via1. The rule wants the full via width on two opposite
# sides, and a 0.23 um strip or gate pad is narrower than the via.
proc via1 {x y {run vertical}} {
    square via1 $x $y 0.13
    if {$run eq "vertical"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square m3 $x $y 0.2
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.21
    square m4 $x $y 0.21
}

# label pins

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# make device cells

# Reuse one generated cell for every equal parameter set, since each call would redraw it.
array set made {}
proc generated {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $made($key)
}

# Measure where the generator put the diffusion, gates and contacts of a transistor cell. It
# rounds half grid steps its own way and widens the pitch of short fingers, so read the drawing.
array set drawn {}
proc probe {type x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - 0.01}]] [um [expr {$x + $half}]] [um [expr {$y + 0.01}]]
    select area $type
    set found [select bbox]
    select clear
    if {$found eq {}} {refuse "no $type near $x $y"}
    lassign $found x0 y0 x1 y1
    return [expr {($x0 + $x1) * 0.0025}]
}

proc measure {cell kind l nf} {
    global drawn dp
    if {[info exists drawn($cell)]} {return $drawn($cell)}
    load $cell
    set type [string index $kind 0]
    box values -1000um -1000um 1000um 1000um
    select area ${type}diff
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set x [expr {($x0 + $x1) * 0.0025}]
    set y [expr {($y0 + $y1) * 0.0025}]
    set pitch [finger_pitch $l $nf]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [probe $kind [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}] $y [expr {$pitch / 2.0 - 0.02}]]
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set guess [expr {$x + ($k - $nf / 2.0) * $pitch}]
        lappend strips [probe ${type}diffc $guess $y [expr {$pitch / 2.0 - 0.1}]]
    }
    load $dp(cell)
    set drawn($cell) [list $x $y $gates $strips]
    return $drawn($cell)
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# keep tracks and columns

# Keep each metal2 track as {y x0 x1} and paint it last, so that columns can still stretch it.
array set track {}
proc track_add {key y x} {
    global track
    if {[info exists track($key)]} {
        lassign $track($key) y0 x0 x1
        set track($key) [list $y0 [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set track($key) [list $y $x $x]
    }
}

proc track_y {key} {
    global track
    return [lindex $track($key) 0]
}

proc paint_tracks {} {
    global track
    foreach key [array names track] {
        lassign $track($key) y x0 x1
        rect m2 [expr {$x0 - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
    }
}

# Refuse a column that would stretch a track to within 0.14 um of another track. Columns of other
# blocks can push a column past the end of its row, where the next row has tracks at nearly the same height.
# A track is 0.3 um wide and reaches 0.3 um past its end points.
proc crowds {keys x} {
    global track
    foreach key $keys {
        if {![info exists track($key)]} continue
        lassign $track($key) y x0 x1
        set x0 [expr {min($x0, $x)}]
        set x1 [expr {max($x1, $x)}]
        foreach other [array names track] {
            if {$other in $keys} continue
            lassign $track($other) other_y other_x0 other_x1
            if {$other_x0 > $other_x1} continue
            if {abs($other_y - $y) < 0.3 + 0.14 && $x0 - $other_x1 < 0.6 + 0.14 && $other_x0 - $x1 < 0.6 + 0.14} {
                return 1
            }
        }
    }
    return 0
}

# Claim a metal3 column at least 0.8 um from every other, since columns of different blocks share the channel.
set columns {}
proc claim_x {wanted {keys {}}} {
    global columns
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set x [snapped [expr {$wanted + $sign * $step * 0.05}]]
            set free [expr {![crowds $keys $x]}]
            foreach used $columns {
                if {abs($used - $x) < 0.8} {set free 0; break}
            }
            if {$free} {
                lappend columns $x
                return $x
            }
        }
    }
    refuse "no free column near $wanted"
}

# Skip a track that a row does not have, as a pair row with one finger of each device lacks a drain.
proc column {wanted keys} {
    global track
    set x [claim_x $wanted $keys]
    set ys {}
    foreach key $keys {
        if {![info exists track($key)]} continue
        track_add $key [track_y $key] $x
        lappend ys [track_y $key]
        via2 $x [track_y $key]
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    return $x
}

# join tracks to a channel line
proc drop {net keys wanted} {
    column $wanted [concat $keys [list [list channel $net]]]
}

# order fingers

# Put an odd finger at a row end. Fingers share drains in pairs and pairs meet at sources,
# so an odd one in the middle would need a drain of its own.
proc interleave {counts} {
    set middle {}
    set ends {}
    foreach {device count} [lsort -stride 2 -index 1 -integer $counts] {
        if {$count % 2} {lappend ends $device}
        for {set k 0} {$k < $count / 2} {incr k} {
            if {$k % 2 == 0} {
                set middle [concat [list $device $device] $middle]
            } else {
                lappend middle $device $device
            }
        }
    }
    if {[llength $ends] > 2} {
        refuse "only two devices of [dict keys $counts] may have an odd finger count"
    }
    return [concat [lrange $ends 0 0] $middle [lrange $ends 1 1]]
}

# order two rows as ABBA over BAAB
proc centroid_rows {fingers one other} {
    set upper {}
    set lower {}
    for {set i 0} {$i < $fingers} {incr i} {
        if {(($i + 1) / 2) % 2 == 0} {
            lappend upper $one
            lappend lower $other
        } else {
            lappend upper $other
            lappend lower $one
        }
    }
    return [list $upper $lower]
}

# name strips

# Give each dummy the net of its inner strip, so that all its terminals join and LVS drops it.
proc plan_strips {order devices source} {
    set n [llength $order]
    set first 0
    while {[lindex $order $first] eq "dummy"} {incr first}
    set last [expr {$n - 1}]
    while {[lindex $order $last] eq "dummy"} {incr last -1}
    set best {}
    set best_score -1
    foreach parity {0 1} {
        set strips [lrepeat [expr {$n + 1}] {}]
        set valid 1
        for {set i $first} {$i <= $last} {incr i} {
            set drain [dict get $devices [lindex $order $i] drain]
            if {($i - $first) % 2 == $parity} {
                set at_source $i
                set at_drain [expr {$i + 1}]
            } else {
                set at_source [expr {$i + 1}]
                set at_drain $i
            }
            foreach {k net} [list $at_source $source $at_drain $drain] {
                if {[lindex $strips $k] ne {} && [lindex $strips $k] ne $net} {set valid 0}
                lset strips $k $net
            }
        }
        set score [expr {([lindex $strips $first] eq $source) + ([lindex $strips [expr {$last + 1}]] eq $source)}]
        if {$valid && $score > $best_score} {
            set best $strips
            set best_score $score
        }
    }
    if {$best eq {}} {refuse "no strip plan for $order"}
    set gates {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i < $first} {
            lset best $i [lindex $best $first]
            lappend gates [lindex $best $first]
        } elseif {$i > $last} {
            lset best [expr {$i + 1}] [lindex $best [expr {$last + 1}]]
            lappend gates [lindex $best [expr {$last + 1}]]
        } else {
            lappend gates [dict get $devices [lindex $order $i] gate]
        }
    }
    return [list $best $gates]
}

# describe rows

proc row_get {row key} {
    global rows
    return [dict get $rows($row) $key]
}

# Fingers under 0.185 um keep the pitch of a 0.185 um finger when there are several.
proc finger_pitch {l nf} {
    return [expr {max($l, $nf > 1 ? 0.185 : 0) + 0.29}]
}

proc pitch {row} {
    return [finger_pitch [row_get $row l] [row_get $row nf]]
}

proc strip_x {row k} {
    return [lindex [row_get $row strips_at] $k]
}

proc finger_x {row i} {
    return [lindex [row_get $row fingers_at] $i]
}

proc pad_offset {kind} {
    return [expr {$kind eq "pfet" ? 0.32 : 0.275}]
}

proc pad_y {row side} {
    set offset [expr {[row_get $row w] / 2.0 + [pad_offset [row_get $row kind]]}]
    return [expr {[row_get $row cy] + ($side eq "top" ? $offset : -$offset)}]
}

proc half_width {kind w l nf} {
    return [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.145}]
}

# measure a row from its centre
proc reach {kind w pads} {
    return [expr {$w / 2.0 + ($pads ? [pad_offset $kind] + 0.165 : 0.13)}]
}

# Expect the gate contacts of fingers under 0.26 um on alternate sides, the first at the bottom, as the generator draws them.
proc alternates {l nf} {
    return [expr {$nf > 1 && $l < 0.26}]
}

# centre a row above its base
proc seat {base kind w l nf} {
    return [expr {$base + [reach $kind $w [alternates $l $nf]]}]
}

# give a row its share of width, with room for its columns
proc slot {x kind w l nf columns} {
    set half [half_width $kind $w $l $nf]
    set columns [expr {$columns + [alternates $l $nf]}]
    set width [expr {max(2 * $half, $columns * 0.8 + 0.4)}]
    return [list [expr {$x + $width / 2.0}] [expr {$x + $width + 1.0}]]
}

# define a row of fingers
proc row {name kind w l cx cy order devices source args} {
    global rows
    set options [dict merge {top 1 bottom 0 sides {} dummy_side top ring {} tracks {}} $args]
    set nf [llength $order]
    lassign [plan_strips $order $devices $source] strips gates
    if {[alternates $l $nf]} {
        set nets [lsort -unique [lmap device $order {if {$device eq "dummy"} continue; dict get $devices $device gate}]]
        if {[llength $nets] > 1} {
            refuse "$name: fingers shorter than 0.26 um get gate contacts on alternate sides, which leaves room for one gate net only"
        }
        dict set options top 1
        dict set options bottom 1
        dict set options sides [list [lindex $nets 0] both]
    }
    set rows($name) [dict merge $options [dict create kind $kind w $w l $l cx [snapped $cx] cy [snapped $cy] \
        nf $nf order $order strips $strips gates $gates source $source]]
}

# find the gate pads of a finger
proc pad_sides {row i} {
    if {[alternates [row_get $row l] [row_get $row nf]]} {
        return [expr {$i % 2 ? "top" : "bottom"}]
    }
    set sides {}
    if {[row_get $row top]} {lappend sides top}
    if {[row_get $row bottom]} {lappend sides bottom}
    return $sides
}

proc gate_keys {row} {
    global track
    set keys {}
    foreach side {top bottom} {
        if {[info exists track([list $row $side])]} {lappend keys [list $row $side]}
    }
    return $keys
}

# tie a source track to its ring
proc tie_to_ring {key wanted ring} {
    set x [claim_x $wanted [list $key]]
    set y [track_y $key]
    track_add $key $y $x
    via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$ring - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.3}] [expr {$ring - 0.15}] [expr {$x + 0.3}] [expr {$ring + 0.15}]
    via2 $x $ring
    via1 $x $ring horizontal
}

proc draw_row {name} {
    global rows
    foreach key {kind w l nf cx cy top bottom strips gates order source ring} {
        set $key [row_get $name $key]
    }
    set alternate [alternates $l $nf]

    # place the generated device
    puts "ota.tcl: drawing $name with fingers $order"
    set cell [generated sky130_fd_pr__${kind}_01v8 w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom]
    lassign [measure $cell $kind $l $nf] x y gates_at strips_at
    place $cell [expr {$cx - $x}] [expr {$cy - $y}]
    dict set rows($name) fingers_at [lmap at $gates_at {expr {$cx - $x + $at}}]
    dict set rows($name) strips_at [lmap at $strips_at {expr {$cx - $x + $at}}]

    # connect the gates to their tracks
    for {set i 0} {$i < $nf} {incr i} {
        set x [finger_x $name $i]
        set sides [pad_sides $name $i]
        if {[lindex $order $i] eq "dummy"} {
            set side [expr {$alternate ? $sides : [row_get $name dummy_side]}]
            set y [pad_y $name $side]
            set outer [expr {$i == 0 ? 0 : $nf}]
            set strip [strip_x $name $outer]
            set edge [expr {$cy + ($side eq "top" ? $w / 2.0 : -$w / 2.0)}]
            rect m1 [expr {$strip - 0.115}] $edge [expr {$strip + 0.115}] [expr {$y + ($side eq "top" ? 0.115 : -0.115)}]
            rect m1 $strip [expr {$y - 0.115}] $x [expr {$y + 0.115}]
        } else {
            set side [expr {$alternate ? $sides : [dict get [row_get $name sides] [lindex $gates $i]]}]
            set y [pad_y $name $side]
            via1 $x $y horizontal
            track_add [list $name $side] $y $x
        }

        # An unused pad of a short finger is under the metal1 minimum area, so pad it out.
        foreach other $sides {
            if {$other eq $side} continue
            set y [pad_y $name $other]
            rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
        }
    }

    # run the sources down to the ring
    if {$ring ne {} && !$alternate} {
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $strips $k] ne $source} continue
            set x [strip_x $name $k]
            rect m1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] [expr {$cy - $w / 2.0 + 0.1}]
        }
    }

    # set the drain and source tracks over the diffusion
    set nets [row_get $name tracks]
    foreach net [lsort -unique $strips] {
        if {$net eq $source && $ring ne {} && !$alternate} continue
        if {$net ni $nets} {lappend nets $net}
    }
    set count [llength $nets]
    set span [expr {$w - 0.4}]
    if {$count > 1} {
        set step [expr {min($span / ($count - 1), 1.0)}]
        if {$step < 0.45} {
            refuse "$name: $count tracks need a finger width of [format %.2f [expr {0.4 + 0.45 * ($count - 1)}]] um, not $w um"
        }
    } else {
        set step 0
    }
    set first [expr {$cy - $step * ($count - 1) / 2.0}]
    foreach net $nets {
        set y [expr {$first + [lsearch $nets $net] * $step}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $strips $k] ne $net} continue
            via1 [strip_x $name $k] $y
            track_add [list $name $net] $y [strip_x $name $k]
        }
    }

    # tie the sources of short fingers to the ring through a column
    if {$ring ne {} && $alternate} {
        tie_to_ring [list $name $source] $cx $ring
    }
}

# find the strips of a net
proc strips_of {name net} {
    set places {}
    set strips [row_get $name strips]
    for {set k 0} {$k < [llength $strips]} {incr k} {
        if {[lindex $strips $k] eq $net} {lappend places [strip_x $name $k]}
    }
    return $places
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# draw rings

# Draw a tap ring with the kit's guard ring routine and lay metal1 over its whole length.
proc ring {x0 y0 x1 y1 type} {
    if {$type eq "n"} {
        set tap [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    } else {
        set tap [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    }
    set width [snapped [expr {$x1 - $x0}]]
    set height [snapped [expr {$y1 - $y0}]]

    # Shorten the contact rows by 0.4 um at each end, or those of two sides come too close at a corner.
    set across [expr {int(100 * ($width - 0.97) / ($width - 0.17))}]
    set along [expr {int(100 * ($height - 0.97) / ($height - 0.17))}]
    set options [dict merge $sky130::ruleset $tap [list viagb $across viagt $across viagl $along viagr $along]]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    sky130::guard_ring $width $height $options
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y0 + 0.115}]
    rect m1 [expr {$x0 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x0 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
}

# check the sizes

proc size {device} {
    global dp
    return [list $dp($device.w) $dp($device.l) $dp($device.fingers)]
}

foreach device {m1 m2 m3 m4 m5 m6 m7 m8 sw_bias sw_gate inv_p inv_n} {
    lassign [size $device] w l fingers
    if {$w < 0.42 || $l < 0.15 || $fingers < 1} {refuse "$device: w $w, l $l and $fingers fingers cannot be drawn"}
}
foreach {one other} {m1 m2 m3 m4 m5 m7 m5 m8} {
    lassign [size $one] w1 l1
    lassign [size $other] w2 l2
    if {$w1 != $w2 || $l1 != $l2} {refuse "$one and $other share one row and need the same finger w and l"}
}
if {$dp(m1.fingers) != $dp(m2.fingers)} {refuse "the input pair needs equal finger counts"}
if {[alternates $dp(m1.l) [expr {$dp(m1.fingers) + 2}]]} {refuse "the input pair needs fingers of 0.26 um or longer"}
# Refuse a resistor under 0.51 um. The generator draws its body 0.16 um shorter than l, and Magic wants 0.35 um of body.
if {$dp(rc.l) < 0.51} {refuse "rc: l = $dp(rc.l) um leaves a body under 0.35 um"}

# set spacings
set clear 0.7

# Leave 2.4 um between the ring centre lines of the two n-wells. Each well reaches 0.265 um past
# its ring, and wells on different nets need 1.27 um.
set well_gap 2.4
set line_pitch 0.8

# place the NMOS row

puts "ota.tcl: placing the NMOS row"
set nmos_ring_bottom 0.0
set nmos_base [expr {$nmos_ring_bottom + 0.085 + 0.45}]
set x [expr {$clear}]
set nmos_rows {}

lassign [size m3] w l
set order [concat dummy [interleave [list m3 $dp(m3.fingers) m4 $dp(m4.fingers)]] dummy]
lassign [slot $x nfet $w $l [llength $order] 2] cx x
row mirror_load nfet $w $l $cx [seat $nmos_base nfet $w $l [llength $order]] $order \
    {m3 {gate mir drain mir} m4 {gate mir drain n1} dummy {gate {} drain {}}} vss \
    sides {mir top} ring $nmos_ring_bottom
lappend nmos_rows mirror_load

lassign [size m6] w l fingers
set order [concat dummy [interleave [list m6 $fingers]] dummy]
lassign [slot $x nfet $w $l [llength $order] 2] cx x
row second_stage nfet $w $l $cx [seat $nmos_base nfet $w $l [llength $order]] $order \
    {m6 {gate n1 drain out} dummy {gate {} drain {}}} vss sides {n1 top} ring $nmos_ring_bottom
lappend nmos_rows second_stage

foreach {name device drain} {gate_switch sw_gate n1 inverter_n inv_n pdb} {
    lassign [size $device] w l fingers
    set order [lrepeat $fingers $device]
    lassign [slot $x nfet $w $l $fingers 2] cx x
    row $name nfet $w $l $cx [seat $nmos_base nfet $w $l $fingers] $order \
        [list $device [list gate pd drain $drain]] vss sides {pd top} ring $nmos_ring_bottom
    lappend nmos_rows $name
}

# place the compensation resistor beside the NMOS devices
set rc_model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $dp(rc.w)]]
set rc_body [expr {$dp(rc.l) - 0.16}]
set rc_end 1.985
set rc_half_height [expr {$rc_body / 2.0 + $rc_end + 0.175}]
set rc_x [expr {$x + 0.2 + $dp(rc.w) / 2.0}]
set rc_y [expr {$nmos_ring_bottom + 1.0 + $rc_half_height}]
set x [expr {$rc_x + max($dp(rc.w) / 2.0, 1.4) + 1.0}]
set nmos_ring_right $x

set nmos_top 0
foreach name $nmos_rows {
    set nmos_top [expr {max($nmos_top, [row_get $name cy] + [reach nfet [row_get $name w] 1])}]
}
set nmos_top [expr {max($nmos_top, $rc_y + $rc_half_height + 0.3)}]
set nmos_ring_top [expr {$nmos_top + $clear}]

# space the channel lines

set channel_nets {tail ibias mir out n1 pdb pd}
set y [expr {$nmos_ring_top + 1.0}]
foreach net $channel_nets {
    set channel($net) $y
    set y [expr {$y + $line_pitch}]
}
set pmos_ring_bottom [expr {$y - $line_pitch + 1.0}]

# place the PMOS row

puts "ota.tcl: placing the PMOS row"
lassign [size m1] w l fingers
set nf [expr {$fingers + 2}]
set half [half_width pfet $w $l $nf]
set pad [expr {$w / 2.0 + [pad_offset pfet]}]
set pair_x0 0.0
set pair_cx [expr {$pair_x0 + $clear + $half}]
set pair_x1 [expr {$pair_cx + $half + $clear}]
set lower_y [expr {$pmos_ring_bottom + $clear + $pad + 0.165}]
set upper_y [expr {$lower_y + 2 * $pad + 0.6}]
set pair_top [expr {$upper_y + $pad + 0.165 + $clear}]
lassign [centroid_rows $fingers m1 m2] upper lower
set pair_devices {m1 {gate inn drain mir} m2 {gate inp drain n1}}
row pair_upper pfet $w $l $pair_cx $upper_y [concat dummy $upper dummy] \
    [dict merge $pair_devices {dummy {gate {} drain {}}}] tail \
    top 1 bottom 1 sides {inn top inp bottom} dummy_side top tracks {mir tail n1}
row pair_lower pfet $w $l $pair_cx $lower_y [concat dummy $lower dummy] \
    [dict merge $pair_devices {dummy {gate {} drain {}}}] tail \
    top 1 bottom 1 sides {inp top inn bottom} dummy_side bottom tracks {n1 tail mir}

set x [expr {$pair_x1 + $well_gap + $clear}]
set vdd_x0 [expr {$pair_x1 + $well_gap}]
set pmos_base [expr {$pmos_ring_bottom + 0.085 + 0.45}]
set pmos_rows {}
lassign [size m5] w l
set order [concat dummy [interleave [list m5 $dp(m5.fingers) m7 $dp(m7.fingers) m8 $dp(m8.fingers)]] dummy]
lassign [slot $x pfet $w $l [llength $order] 4] cx x
row current_mirror pfet $w $l $cx [seat $pmos_base pfet $w $l [llength $order]] $order \
    {m5 {gate ibias drain tail} m7 {gate ibias drain out} m8 {gate ibias drain ibias} dummy {gate {} drain {}}} \
    vdd sides {ibias top} ring $pmos_ring_bottom
lappend pmos_rows current_mirror

foreach {name device gate drain} {bias_switch sw_bias pdb ibias inverter_p inv_p pd pdb} {
    lassign [size $device] w l fingers
    set order [lrepeat $fingers $device]
    lassign [slot $x pfet $w $l $fingers 2] cx x
    row $name pfet $w $l $cx [seat $pmos_base pfet $w $l $fingers] $order \
        [list $device [list gate $gate drain $drain]] vdd sides [list $gate top] ring $pmos_ring_bottom
    lappend pmos_rows $name
}
set vdd_x1 [expr {$x - 1.0 + $clear}]
set vdd_top 0
foreach name $pmos_rows {
    set vdd_top [expr {max($vdd_top, [row_get $name cy] + [reach pfet [row_get $name w] 1])}]
}
set vdd_top [expr {$vdd_top + $clear}]

# draw the devices

puts "ota.tcl: drawing the devices"
foreach name [concat $nmos_rows pair_upper pair_lower $pmos_rows] {
    draw_row $name
}
set rc_cell [generated $rc_model w $dp(rc.w) l $dp(rc.l) m 1 nx 1 guard 0]
place $rc_cell $rc_x $rc_y

# draw the rings

puts "ota.tcl: drawing the guard rings"
ring 0.0 $nmos_ring_bottom $nmos_ring_right $nmos_ring_top p
ring $pair_x0 $pmos_ring_bottom $pair_x1 $pair_top n
ring $vdd_x0 $pmos_ring_bottom $vdd_x1 $vdd_top n

# wire the input pair

puts "ota.tcl: wiring the input pair"

# tie the tail tracks to the tail ring
foreach name {pair_upper pair_lower} {
    set key [list $name tail]
    track_add $key [track_y $key] $pair_x0
    track_add $key [track_y $key] $pair_x1
    via1 $pair_x0 [track_y $key]
    via1 $pair_x1 [track_y $key]
}

# join the gate pad rows between the two pair rows
set key_upper [list pair_upper bottom]
set key_lower [list pair_lower top]
set inp_left [expr {$pair_x0 - 2.4}]
track_add $key_upper [pad_y pair_upper bottom] $inp_left
track_add $key_lower [pad_y pair_lower top] $inp_left
rect m2 [expr {$inp_left - 0.3}] [track_y $key_lower] [expr {$pair_x1 - $clear}] [track_y $key_upper]
pin inp m2 [expr {$inp_left - 0.3}] [expr {[track_y $key_lower] - 0.15}] \
    [expr {$inp_left + 0.3}] [expr {[track_y $key_upper] + 0.15}]

# bring both inn tracks out to one pin column
set inn_x [expr {$pair_x0 - 1.2}]
lappend columns $inn_x
set inn_keys [list [list pair_upper top] [list pair_lower bottom]]
foreach key $inn_keys {
    track_add $key [pad_y {*}$key] $inn_x
    via2 $inn_x [track_y $key]
}
pin inn m3 [expr {$inn_x - 0.2}] [expr {[track_y [lindex $inn_keys 1]] - 0.25}] \
    [expr {$inn_x + 0.2}] [expr {[track_y [lindex $inn_keys 0]] + 0.25}]

# drop columns to the channel

puts "ota.tcl: wiring the channel"
foreach net $channel_nets {
    set key [list channel $net]
    set track($key) [list $channel($net) 1e9 -1e9]
}

drop mir {{pair_upper mir} {pair_lower mir}} [expr {$pair_cx - [pitch pair_upper] * 0.5}]
drop tail {{pair_upper tail} {pair_lower tail}} [expr {$pair_cx + [pitch pair_upper] * 0.5}]
drop n1 {{pair_upper n1} {pair_lower n1}} [expr {$pair_cx + [pitch pair_upper] * 1.5}]

drop tail {{current_mirror tail}} [mean [strips_of current_mirror tail]]
drop out {{current_mirror out}} [mean [strips_of current_mirror out]]
drop ibias [list {current_mirror ibias} {*}[gate_keys current_mirror]] [mean [strips_of current_mirror ibias]]
drop ibias {{bias_switch ibias}} [row_get bias_switch cx]
drop pdb [gate_keys bias_switch] [row_get bias_switch cx]
drop pdb {{inverter_p pdb}} [row_get inverter_p cx]
drop pd [gate_keys inverter_p] [row_get inverter_p cx]

drop mir [list {mirror_load mir} {*}[gate_keys mirror_load]] [mean [strips_of mirror_load mir]]
drop n1 {{mirror_load n1}} [mean [strips_of mirror_load n1]]
drop out {{second_stage out}} [mean [strips_of second_stage out]]
drop n1 [gate_keys second_stage] [row_get second_stage cx]
drop n1 {{gate_switch n1}} [row_get gate_switch cx]
drop pd [gate_keys gate_switch] [row_get gate_switch cx]
drop pdb {{inverter_n pdb}} [row_get inverter_n cx]
drop pd [gate_keys inverter_n] [row_get inverter_n cx]

# wire the compensation network

puts "ota.tcl: wiring the compensation network"
set rc_top_end [expr {$rc_y + $rc_body / 2.0 + $rc_end - 0.9}]
set rc_bottom_end [expr {$rc_y - $rc_body / 2.0 - $rc_end + 0.9}]

# lift the resistor's n1 end to the channel
set key [list rc n1]
via1 $rc_x $rc_top_end
set track($key) [list $rc_top_end $rc_x $rc_x]
drop n1 [list $key] [expr {$rc_x + 0.6}]

# place the capacitor right of both rows
set cc_cell [generated sky130_fd_pr__cap_mim_m3_1 w $dp(cc.w) l $dp(cc.l) nx 1 ny 1]
set right [expr {max($nmos_ring_right, $vdd_x1)}]
set out_x [expr {$right + 1.2}]
# Shift the capacitor cell right of its plate centre. The generator centres the cell on a box that
# reaches 0.2 um left of the plate and 1.66 um right of it, past the bottom plate contact.
set cc_shift [expr {(1.66 - 0.2) / 2.0}]
set cc_x [expr {$out_x + 1.2 + 0.2 + $dp(cc.w) / 2.0}]
set cc_y [expr {($nmos_ring_bottom + max($pair_top, $vdd_top)) / 2.0}]
place $cc_cell [expr {$cc_x + $cc_shift}] $cc_y

# connect the bottom plate to out
set key [list channel out]
track_add $key $channel(out) $out_x
via2 $out_x $channel(out)
rect m3 [expr {$out_x - 0.2}] [expr {$channel(out) - 0.2}] [expr {$cc_x + 0.2}] [expr {$channel(out) + 0.2}]
rect m3 [expr {$cc_x - 0.2}] [expr {$channel(out) - 0.2}] [expr {$cc_x + 0.2}] $cc_y
pin out m3 [expr {$out_x - 0.2}] [expr {$channel(out) - 0.2}] [expr {$out_x + 0.6}] [expr {$channel(out) + 0.2}]

# connect the top plate to the resistor's z end
via1 $rc_x $rc_bottom_end
rect m2 [expr {$rc_x - 0.25}] [expr {$rc_bottom_end - 0.15}] [expr {$rc_x + 0.85}] [expr {$rc_bottom_end + 0.15}]
via2 [expr {$rc_x + 0.6}] $rc_bottom_end
rect m3 [expr {$rc_x + 0.4}] [expr {$rc_bottom_end - 0.2}] [expr {$rc_x + 1.4}] [expr {$rc_bottom_end + 0.2}]
via3 [expr {$rc_x + 1.2}] $rc_bottom_end
rect m4 [expr {$rc_x + 1.0}] [expr {$rc_bottom_end - 0.2}] [expr {$cc_x + 0.2}] [expr {$rc_bottom_end + 0.2}]
rect m4 [expr {$cc_x - 0.2}] [expr {$rc_bottom_end - 0.2}] [expr {$cc_x + 0.2}] $cc_y

# label the pins

puts "ota.tcl: labelling the pins"
set pin_left [expr {$inp_left - 0.3}]
foreach net {ibias pd} {
    set key [list channel $net]
    track_add $key $channel($net) [expr {$pin_left + 0.3}]
    pin $net m2 $pin_left [expr {$channel($net) - 0.15}] [expr {$pin_left + 0.6}] [expr {$channel($net) + 0.15}]
}
pin vdd m1 [expr {$vdd_x0 + 1.0}] [expr {$vdd_top - 0.115}] [expr {$vdd_x0 + 2.0}] [expr {$vdd_top + 0.115}]
pin vss m1 1.0 [expr {$nmos_ring_bottom - 0.115}] 2.0 [expr {$nmos_ring_bottom + 0.115}]

# paint the tracks
paint_tracks

# write the layout

puts "ota.tcl: writing $output/$dp(cell).gds"
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "ota.tcl: bounding box %.2f x %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
gds write $output/$dp(cell).gds
quit -noprompt
