# kusmo_core layout

# matched groups, unit size (w l in um) and count
set extractor_unit {1 8}
set extractor_b 18
set extractor_a 4
set extractor_grid {8 12}
set mirror_unit {40 4}
set mirror_grid {1 12}
set return_grid {1 8}
set pair_unit {10 1}
set pair_count 50
set pair_small {3.6 1.2}
set pair_grid {4 18}
set pair_stack 4
set load_unit {10 2}
set rk_length 50
set rk_units 3
set rk_prime 4
set rg_length 60
set mim_unit {28 28}
set mim_count 6
set mim_columns 3

# device w, in rows of w_row units
# Every unit keeps its own drain and source diffusion, as in the netlist.
# Shared diffusions halve the drain junction of w, whose leakage moves V_1 by
# about 3 mV at 125 C.
set w_unit {10 1}
set w_count 80
set w_row 20

# stacks of unit devices, as many in series as in parallel
set bias_stack 4
set mirror_stack 2
set ada_stack 2
set tail_count 4
set sink_count 2

set output build/layout/kusmo_core.gds
set ports {VDD VSS VBP VBN IQ FB VC}

# routing pitches (um)
# Cells taller than tap_span get a tap column in every gap, which must then be
# ladder_gap wide, because the rows' taps above and below reach only 15 um
# (LU.2, LU.3).
set gap 0.6
set ladder_gap 1.6
set tap_span 25
set track_pitch 0.6
set trunk_pitch 1.0
set strip_pitch 1.6

set extent {1e9 1e9 -1e9 -1e9}
set segments {}
set generated {}
set names {}
set cursor 0.0
set wells {}

# drawing
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global extent
    set x1 [on_grid $x1]; set x2 [on_grid $x2]; set y1 [on_grid $y1]; set y2 [on_grid $y2]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    lassign $extent ex1 ey1 ex2 ey2
    set extent [list [expr {min($ex1, $x1)}] [expr {min($ey1, $y1)}] \
        [expr {max($ex2, $x2)}] [expr {max($ey2, $y2)}]]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack between two metals, pads first and cuts after
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 0.26 via2 0.28 via3 0.32}
    for {set level $from} {$level <= $to} {incr level} {
        square [lindex $metals [expr {$level - 1}]] $x $y 0.5
    }
    for {set level $from} {$level < $to} {incr level} {
        set index [expr {2 * ($level - 1)}]
        square [lindex $cuts $index] $x $y [lindex $cuts [expr {$index + 1}]]
    }
}

# kit cells
# A generator that is asked for a size it cannot draw prints a message on
# stderr and draws another size, so any such message stops the script.
proc generate {device args} {
    global generated kit_messages
    set key [list $device {*}$args]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    load kusmo_devices
    box 0 0 0 0
    set kit_messages {}
    rename ::puts ::kit_puts
    proc ::puts {args} {
        if {"stderr" in [lrange $args 0 end-1]} {
            lappend ::kit_messages [lindex $args end]
        }
        ::kit_puts {*}$args
    }
    set instance generated[dict size $generated]
    set failed [catch {magic::gencell sky130::$device $instance {*}$args} message]
    rename ::puts {}
    rename ::kit_puts ::puts
    if {$failed} {
        error "$device $args: $message"
    }
    if {[llength $kit_messages]} {
        error "$device $args: [join $kit_messages {; }]"
    }
    set cell [instance list celldef $instance]
    load kusmo_core
    dict set generated $key $cell
    return $cell
}

proc place {cell name x y} {
    global names
    set instance $name
    set index 1
    while {$instance in $names} {
        set instance ${name}_[incr index]
    }
    lappend names $instance
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $instance
}

# slots: name w l fingers drain gate source
proc units {name count w l drain gate source} {
    set slots {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend slots [list $name$index $w $l 1 $drain $gate $source]
    }
    return $slots
}

# size units in parallel, size levels in series
# The inner nodes are numbered from the drain (SB1, SB2, ...), except the one
# node of a 2x2 stack, which keeps the bare name as in the netlist.
proc inner {prefix size} {
    if {$size == 2} {return [list $prefix]}
    set nets {}
    for {set level 1} {$level < $size} {incr level} {
        lappend nets $prefix$level
    }
    return $nets
}

proc stacked {name size w l drain gate middle source} {
    set nets [concat [list $drain] [inner $middle $size] [list $source]]
    set slots {}
    for {set level 0} {$level < $size} {incr level} {
        lappend slots {*}[units ${name}${level}_ $size $w $l \
            [lindex $nets $level] $gate [lindex $nets $level+1]]
    }
    return $slots
}

# centroid groups of a stack, one a level
proc levels {name size unit drain gate middle source} {
    set nets [concat [list $drain] [inner $middle $size] [list $source]]
    set groups {}
    for {set level 0} {$level < $size} {incr level} {
        set group ${name}${level}_
        lappend groups [list $group $size \
            [list $group {*}$unit 1 [lindex $nets $level] $gate [lindex $nets $level+1]]]
    }
    return $groups
}

# common-centroid grid
# Every slot pairs with its point mirror. Devices with an odd count share the
# innermost pairs (or take the centre slot), the others fill the remaining
# pairs from the centre outward by their remaining share, and empty slots
# become dummies.
proc centroid {rows columns groups dummy} {
    set pairs {}
    set centre {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set index [expr {$row * $columns + $column}]
            set mirror [expr {($rows - 1 - $row) * $columns + $columns - 1 - $column}]
            set distance [expr {($row - ($rows - 1) / 2.0) ** 2 + ($column - ($columns - 1) / 2.0) ** 2}]
            if {$index == $mirror} {
                set centre $index
            } elseif {$index < $mirror} {
                lappend pairs [list $distance $index $mirror]
            }
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]
    set grid [lrepeat [expr {$rows * $columns}] $dummy]
    set left {}
    set total {}
    set odd {}
    foreach group $groups {
        lassign $group name count
        dict set left $name $count
        dict set total $name $count
        if {$count % 2} {lappend odd $name}
        dict set slot $name [lindex $group 2]
    }
    if {$centre ne "" && [llength $odd]} {
        set name [lindex $odd 0]
        set odd [lrange $odd 1 end]
        lset grid $centre [dict get $slot $name]
        dict incr left $name -1
    }
    while {[llength $odd]} {
        set pairs [lassign $pairs pair]
        if {$pair eq ""} {error "centroid grid $rows x $columns is too small"}
        foreach name [lrange $odd 0 1] index [lrange $pair 1 2] {
            if {$name ne ""} {
                lset grid $index [dict get $slot $name]
                dict incr left $name -1
            }
        }
        set odd [lrange $odd 2 end]
    }
    foreach pair $pairs {
        set best ""
        set share 0
        dict for {name count} $left {
            set fraction [expr {double($count) / [dict get $total $name]}]
            if {$count >= 2 && $fraction > $share} {
                set best $name
                set share $fraction
            }
        }
        if {$best eq ""} break
        lset grid [lindex $pair 1] [dict get $slot $best]
        lset grid [lindex $pair 2] [dict get $slot $best]
        dict incr left $best -2
    }
    dict for {name count} $left {
        if {$count} {error "centroid grid $rows x $columns is too small for $name"}
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $grid [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

# slots of a group with a dummy at each end, one list a row
proc matched {kind rows columns groups unit} {
    lassign $unit w l
    set rail [expr {[string match p* $kind] ? "VDD" : "VSS"}]
    set dummy [list dummy $w $l 1 $rail $rail $rail]
    set result {}
    foreach line [centroid $rows $columns $groups $dummy] {
        set slots [list $dummy]
        set index 0
        foreach slot $line {
            lset slot 0 [lindex $slot 0][incr index]
            lappend slots $slot
        }
        lappend slots $dummy
        lappend result $slots
    }
    return $result
}

# MOS cell shape, measured from the gate centre: finger pitch, half width,
# poly contact offset, top and bottom reach, and the shift of the cell origin
proc shape {kind w l fingers} {
    set pitch [expr {$l + 0.29}]
    set half [expr {$fingers * $pitch / 2.0 + 0.145}]
    set contact [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set top [expr {$w / 2.0 + $contact + 0.165}]
    set bottom [expr {$w / 2.0 + 0.13}]
    # The generator centres the cell and rounds half a grid step upward.
    set steps [expr {round(($top - $bottom) * 200.0)}]
    set shift [expr {(($steps + 1) / 2) * 0.005}]
    return [list $pitch $half $contact $top $bottom $shift]
}

# substrate or well tap with its pad to the rail at the left end
proc tap {kind y x1 x2} {
    global segments
    if {[string match p* $kind]} {
        lassign {nsd nsc VDD} diffusion contact net
    } else {
        lassign {psd psc VSS} diffusion contact net
    }
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    set x [expr {$x1 + 0.4}]
    square metal1 $x $y 0.5
    square mcon $x $y 0.17
    square via1 $x $y 0.26
    lappend segments [list $net metal2 $y $x $x]
}

# tap column between two cells, joining the row's taps above and below
proc rung {kind x y1 y2} {
    if {[string match p* $kind]} {
        lassign {nsd nsc} diffusion contact
    } else {
        lassign {psd psc} diffusion contact
    }
    rect $diffusion [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect locali [expr {$x - 0.165}] [expr {$y1 + 0.04}] [expr {$x + 0.165}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
}

# horizontal tracks of one channel, from the top down
proc tracks {nets top} {
    global track_pitch
    set result {}
    set y [expr {$top - 0.4}]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y - $track_pitch}]
    }
    return [list $result [expr {$y + $track_pitch - 0.4}]]
}

# stubs from the pins to their tracks, and one segment a net
proc connect {pins tracks} {
    global segments
    set spans {}
    foreach pin $pins {
        lassign $pin x y net
        set track [dict get $tracks $net]
        if {$track < $y} {
            rect metal1 [expr {$x - 0.13}] [expr {$track - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$track + 0.16}]
        }
        square via1 $x $track 0.26
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        set xs [lsort -real $xs]
        lappend segments [list $net metal2 [dict get $tracks $net] [lindex $xs 0] [lindex $xs end]]
    }
}

# one row of MOS cells with its gate channel above and drain channel below
proc row {kind slots} {
    global cursor gap ladder_gap tap_span wells
    set device [dict get {p pfet_01v8 pl pfet_01v8_lvt n nfet_01v8_lvt} $kind]
    set gates {}
    set drains {}
    set tallest 0
    foreach slot $slots {
        lassign $slot name w l fingers drain gate source
        if {$gate ni $gates} {lappend gates $gate}
        foreach net [list $drain $source] {
            if {$net ni $drains} {lappend drains $net}
        }
        set tallest [expr {max($tallest, $w)}]
    }
    set spacing [expr {$tallest > $tap_span ? $ladder_gap : $gap}]

    # gate channel and upper tap
    lassign [tracks $gates $cursor] gate_tracks bottom
    set upper [expr {$bottom - 0.45}]
    set top [expr {$upper - 0.555}]

    # cells, left to right, contacts aligned at the top
    set x 0.0
    set low $top
    set up {}
    set down {}
    set rungs {}
    foreach slot $slots {
        lassign $slot name w l fingers drain gate source
        lassign [shape $kind $w $l $fingers] pitch half contact reach_top reach_bottom shift
        set cell [generate sky130_fd_pr__$device w $w l $l nf $fingers guard 0 topc 1 botc 0]
        set centre [expr {$x + $half}]
        set gate_y [expr {$top - $reach_top}]
        place $cell $name $centre [expr {$gate_y + $shift}]
        for {set finger 0} {$finger <= $fingers} {incr finger} {
            set net [expr {$finger % 2 ? $source : $drain}]
            lappend down [list [expr {$centre + ($finger - $fingers / 2.0) * $pitch}] \
                [expr {$gate_y - $w / 2.0}] $net]
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend up [list [expr {$centre + ($finger - ($fingers - 1) / 2.0) * $pitch}] \
                [expr {$gate_y + $w / 2.0 + $contact}] $gate]
        }
        set low [expr {min($low, $gate_y - $reach_bottom)}]
        set x [expr {$x + 2 * $half + $spacing}]
        lappend rungs [expr {$x - $spacing / 2.0}]
    }
    set right [expr {$x - $spacing}]

    # lower tap and drain channel
    set lower [expr {$low - 0.555}]
    lassign [tracks $drains [expr {$lower - 0.35}]] drain_tracks bottom
    tap $kind $upper -1.2 [expr {$right + 0.4}]
    tap $kind $lower -1.2 [expr {$right + 0.4}]
    if {$spacing > $gap} {
        foreach x [lrange $rungs 0 end-1] {
            rung $kind $x $lower $upper
        }
    }
    connect $up $gate_tracks
    connect $down $drain_tracks
    if {[string match p* $kind]} {
        lappend wells [list -1.7 [expr {$lower - 0.6}] [expr {$right + 0.9}] [expr {$upper + 0.6}]]
    }
    set cursor $bottom
}

# MIM capacitors in rows, top plates joined above and bottom plates below
proc capacitors {count columns unit top_net bottom_net} {
    global cursor segments
    lassign $unit w l
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set pitch [expr {$w + 1.86 + 2.0}]
    for {set first 0} {$first < $count} {incr first $columns} {
        set centre_y [expr {$cursor - $l / 2.0 - 1.8}]
        set top_bar [expr {$centre_y + $l / 2.0 + 1.2}]
        set bottom_bar [expr {$centre_y - $l / 2.0 - 1.2}]
        set last [expr {min($count, $first + $columns)}]
        for {set index $first} {$index < $last} {incr index} {
            set centre_x [expr {($index - $first) * $pitch + $w / 2.0 + 0.93}]
            place $cell mim [expr {$centre_x}] $centre_y
            rect metal4 [expr {$centre_x - 1.73}] [expr {$centre_y + $l / 2.0 - 1.0}] \
                [expr {$centre_x + 0.27}] $top_bar
            rect metal4 [expr {$centre_x + $w / 2.0 + 0.43}] [expr {$centre_y - $l / 2.0}] \
                [expr {$centre_x + $w / 2.0 + 0.91}] $bottom_bar
        }
        set right [expr {$centre_x + $w / 2.0 + 0.91}]
        lappend segments [list $top_net metal4 $top_bar 0 $right]
        lappend segments [list $bottom_net metal4 $bottom_bar 0 $right]
        set cursor [expr {$bottom_bar - 0.9}]
    }
}

# rows of the core, from the top down
set rows {}

# I_w mirror and its copies to V1 and to the n mirror
foreach line [matched p {*}$mirror_grid [concat \
        [levels pw $mirror_stack $mirror_unit DWS DW MPW_M VDD] \
        [levels pv $mirror_stack $mirror_unit V1S DW MPV_M VDD] \
        [levels pn $mirror_stack $mirror_unit NWS DW MPN_M VDD]] $mirror_unit] {
    lappend rows p $line
}

# cascodes of the I_w mirror and the low-threshold output stage
lappend rows pl [concat \
    [list [list mpwk 10 1 1 DW VBP DWS] [list mpvk 10 1 1 V1 VBP V1S] [list mpnk 10 1 1 NW VBP NWS]] \
    [units mo 3 10 2 VC OUTA VDD]]

# I_b source
lappend rows p [stacked pb $bias_stack 26 2 TOP VBP SB VDD]

# half I_Q source, I_Q diode and its copy
lappend rows p [concat \
    [stacked qp $bias_stack 10 4 QN IQ SP VDD] \
    [stacked mqd $ada_stack 20 4 IQ IQ QD VDD] \
    [stacked mqc $ada_stack 10.1 4 OUTA IQ QC VDD]]

# ADA mirror load
foreach line [matched pl 1 [expr {2 * $ada_stack ** 2}] [concat \
        [levels mla $ada_stack $load_unit DA DA LA VDD] \
        [levels mlb $ada_stack $load_unit OUTA DA LB VDD]] $load_unit] {
    lappend rows pl $line
}

# n mirror of I_w and its return to VE
foreach line [matched n {*}$return_grid [concat \
        [levels nw $mirror_stack $mirror_unit NW NW MNW_M VSS] \
        [levels ne $mirror_stack $mirror_unit VE NW MNE_M VSS]] $mirror_unit] {
    lappend rows n $line
}

# device w and its cascode
set w_cells {}
for {set index 0} {$index < $w_count} {incr index} {
    lappend w_cells [list mw$index {*}$w_unit 1 DC VE VK]
}
lappend rows n [concat [lrange $w_cells 0 [expr {$w_row - 1}]] [list [list mc 40 1 1 DW VA DC]]]
for {set first $w_row} {$first < $w_count} {incr first $w_row} {
    lappend rows n [lrange $w_cells $first [expr {$first + $w_row - 1}]]
}

# ADA input pair, the small stack at the centre
foreach line [matched n {*}$pair_grid [concat \
        [levels ma $pair_stack $pair_small DAC FB NS TAIL] \
        [list [list mb $pair_count [list mb {*}$pair_unit 1 OAC V1 TAIL]]]] $pair_unit] {
    lappend rows n $line
}

# ADA tail and output sink, two stacks a row
set sinks {}
for {set index 1} {$index <= $tail_count} {incr index} {
    lappend sinks [stacked mt$index $bias_stack 10 2 TAIL VBN T$index VSS]
}
for {set index 1} {$index <= $sink_count} {incr index} {
    lappend sinks [stacked mk$index $bias_stack 10 2 VC VBN K$index VSS]
}
foreach {first second} $sinks {
    lappend rows n [concat $first $second]
}

# ADA drain cascodes and the a device's cascode
lappend rows n [list [list mca 10 1 1 DA CG DAC] [list mcb 10 1 1 OUTA CG OAC] [list mak 40 1 1 VDD TOP VA] [list mal 40 1 1 VDD TOP VA]]

# extractor a and b units, each b device two levels in series
foreach line [matched n {*}$extractor_grid [concat [list \
        [list bua $extractor_b [list bua {*}$extractor_unit 1 TOP TOP BU]] \
        [list bub $extractor_b [list bub {*}$extractor_unit 1 BU TOP MID]] \
        [list bla $extractor_b [list bla {*}$extractor_unit 1 MID MID BL]] \
        [list blb $extractor_b [list blb {*}$extractor_unit 1 BL MID VSS]]] \
        [levels a $extractor_a $extractor_unit VA TOP SF VE]] $extractor_unit] {
    lappend rows n $line
}

# half I_Q diode and I_a sinks, a row each
foreach group [list \
        [list qn 10 4 QN QN SN] [list na 1.5 2 VE VBN SA] [list qa 9.4 4 VE QN SQ]] {
    lassign $group name w l drain gate middle
    lappend rows n [stacked $name $bias_stack $w $l $drain $gate $middle VSS]
}

# resistor strips, R_K' and R_K units interleaved and a dummy at each end
proc resistors {} {
    global rk_length rk_units rk_prime rg_length

    # series units, alternate strips turned so that each joint stays at one end
    set chains {}
    foreach {key count first last inner} [list k $rk_units VK VSS KM p $rk_prime V1 VE VM] {
        set units {}
        set from $first
        for {set index 1} {$index <= $count} {incr index} {
            set to [expr {$index == $count ? $last : "$inner$index"}]
            if {$index % 2} {
                lappend units [list r$key$index $rk_length $from $to]
            } else {
                lappend units [list r$key$index $rk_length $to $from]
            }
            set from $to
        }
        dict set chains $key $units
    }

    # R_K' at both ends and the centre, so both resistors share one centroid
    if {$rk_prime != $rk_units + 1} {error "interleaving needs one more R_K' unit than R_K units"}
    set dummy [list dummy $rk_length VSS VSS]
    set strips [list $dummy]
    for {set index 0} {$index < $rk_units} {incr index} {
        lappend strips [lindex [dict get $chains p] $index] [lindex [dict get $chains k] $index]
    }
    lappend strips [lindex [dict get $chains p] end] $dummy [list rg $rg_length TOP CG]
    return $strips
}

proc main {} {
    global rows cursor wells segments extent ports output
    global mim_count mim_columns mim_unit trunk_pitch strip_pitch
    file mkdir [file dirname $output]
    load kusmo_core

    # transistor rows and capacitors
    set previous ""
    foreach {kind slots} $rows {
        if {$previous ne "" && $kind ne $previous} {
            set cursor [expr {$cursor - 1.5}]
        }
        row $kind $slots
        set previous $kind
    }
    foreach well $wells {
        rect nwell {*}$well
    }
    set cursor [expr {$cursor - 1.0}]
    capacitors $mim_count $mim_columns $mim_unit OAC VC
    capacitors 1 $mim_columns $mim_unit CG VSS

    # resistor pins leave on metal4 above and below the strips
    set strips [resistors]
    set count [llength $strips]
    set strip_top -1.0

    # lower pin lines in one block below the longest strip, moved down past
    # the rows' metal4 segments, which they would otherwise short or cross
    set depth 0
    foreach strip $strips {
        set depth [expr {max($depth, [lindex $strip 1])}]
    }
    set base [expr {$strip_top - $depth - 5.2}]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach segment $segments {
            lassign $segment net layer y
            if {$layer eq "metal4" && $y < $base + 0.9 && $y > $base - $count + 0.1} {
                set clear 0
                set base [expr {$base - 1.0}]
                break
            }
        }
    }

    set pins {}
    set index 0
    foreach strip $strips {
        lassign $strip name length top_net bottom_net
        set upper_line [expr {$strip_top + 1.0 + $index * 1.0}]
        set lower_line [expr {$base - ($count - 1 - $index) * 1.0}]
        lappend pins [list $index $name $length $top_net $upper_line $bottom_net $lower_line]
        lappend segments [list $top_net metal4 $upper_line strip$index strip$index]
        lappend segments [list $bottom_net metal4 $lower_line strip$index strip$index]
        incr index
    }

    # trunks: every net with more than one segment, and every port
    set spans {}
    foreach segment $segments {
        lassign $segment net layer y
        dict lappend spans $net $y
    }
    set trunks {}
    dict for {net ys} $spans {
        if {[llength $ys] > 1 || $net in $ports} {
            set ys [lsort -real $ys]
            set low [lindex $ys 0]
            # VSS runs on to the guard ring below everything
            if {$net eq "VSS"} {set low -1e9}
            lappend trunks [list $net $low [lindex $ys end]]
        }
    }

    # pack trunks into columns, the longest first
    set columns {}
    set column_of {}
    foreach trunk [lsort -command {apply {{a b} {
            expr {([lindex $b 2] - [lindex $b 1]) > ([lindex $a 2] - [lindex $a 1]) ? 1 : -1}}}} $trunks] {
        lassign $trunk net low high
        set placed -1
        for {set column 0} {$column < [llength $columns]} {incr column} {
            set free 1
            foreach span [lindex $columns $column] {
                if {$low < [lindex $span 1] + 1.5 && $high > [lindex $span 0] - 1.5} {set free 0}
            }
            if {$free} {set placed $column; break}
        }
        if {$placed < 0} {
            set placed [llength $columns]
            lappend columns {}
        }
        lset columns $placed [concat [lindex $columns $placed] [list [list $low $high]]]
        dict set column_of $net [expr {-2.2 - $placed * $trunk_pitch}]
    }
    set bus_left [expr {-2.2 - ([llength $columns] - 1) * $trunk_pitch}]

    # resistor strips left of the bus
    set strip_x {}
    foreach pin $pins {
        lassign $pin index name length top_net upper_line bottom_net lower_line
        set x [expr {$bus_left - 2.0 - ($count - 1 - $index) * $strip_pitch}]
        dict set strip_x strip$index $x
        set cell [generate sky130_fd_pr__res_high_po_0p35 l $length guard 0]
        set centre [expr {$strip_top - $length / 2.0 - 2.08}]
        place $cell $name $x $centre
        set upper_pin [expr {$centre + $length / 2.0 + 1.0}]
        set lower_pin [expr {$centre - $length / 2.0 - 1.0}]
        rect metal1 [expr {$x - 0.13}] $upper_pin [expr {$x + 0.13}] $upper_line
        rect metal1 [expr {$x - 0.13}] $lower_pin [expr {$x + 0.13}] $lower_line
        stack $x $upper_line 1 4
        stack $x $lower_line 1 4
    }

    # segments, on to their trunks
    set metal4_spans {}
    foreach segment $segments {
        lassign $segment net layer y x1 x2
        if {[dict exists $strip_x $x1]} {
            set x1 [dict get $strip_x $x1]
            set x2 $x1
        }
        if {[dict exists $column_of $net]} {
            set trunk [dict get $column_of $net]
            if {$trunk < $x1} {
                set x1 $trunk
            } else {
                set x2 $trunk
            }
            if {$layer eq "metal2"} {
                square via2 $trunk $y 0.28
            } else {
                square via3 $trunk $y 0.32
            }
        }
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
        } else {
            foreach span $metal4_spans {
                lassign $span other low high
                if {abs($other - $y) < 0.9 && $x1 < $high + 0.5 && $x2 > $low - 0.5} {
                    error "metal4 segments of $net cross at y $y"
                }
            }
            lappend metal4_spans [list $y $x1 $x2]
            rect metal4 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
        }
    }

    # guard ring around the core
    lassign $extent x1 y1 x2 y2
    set x1 [expr {$x1 - 1.5}]; set y1 [expr {$y1 - 1.5}]
    set x2 [expr {$x2 + 1.5}]; set y2 [expr {$y2 + 1.5}]
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
            [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        rect psd [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$c + 0.4}] [expr {$d + 0.4}]
        rect locali [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect metal1 [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect psc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }

    # trunks, VSS down to the ring, ports labelled at the top
    foreach trunk $trunks {
        lassign $trunk net low high
        set x [dict get $column_of $net]
        if {$net eq "VSS"} {
            set low $y1
            stack $x $y1 1 3
        }
        rect metal3 [expr {$x - 0.25}] [expr {$low - 0.3}] [expr {$x + 0.25}] [expr {$high + 0.3}]
        if {$net in $ports} {
            box [on_grid [expr {$x - 0.25}]]um [on_grid [expr {$high - 0.3}]]um \
                [on_grid [expr {$x + 0.25}]]um [on_grid [expr {$high + 0.3}]]um
            label $net c metal3
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }

    puts "kusmo_core: [llength $columns] trunk columns, [format %.1f [expr {$x2 - $x1 + 0.8}]] x [format %.1f [expr {$y2 - $y1 + 0.8}]] um"
    select top cell
    gds write $output
    puts "kusmo_core: wrote $output"
}

if {[catch main message]} {
    puts stderr "kusmo_core: $message"
    exit 1
}
quit -noprompt
