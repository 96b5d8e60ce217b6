# core layout
#
# Draws the cell core from the kit's device generators and wires it in
# channels between rows of devices, with no router. The devices and their
# nets come from circuits/core.sp and the block files it includes, so this
# script only says where each device goes.
#
# Each row of transistors stands over a strip of well or substrate ties,
# which holds their bodies. Each terminal rises on Metal3 to a Metal4 track
# in the channel above its row, or falls to the channel below. A net that
# reaches more than one channel, or leaves the cell, climbs a Metal5 trunk at
# the left edge.
#
# Run it in Magic with the kit's set-up, from the project's root:
#   CORE_GDS=build/layout/core.gds magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# make layout does this.

crashbackups stop
drc off
snap internal
set output $env(CORE_GDS)
set root [file dirname [file dirname [file normalize [info script]]]]

# Wiring sizes in um
set wire 0.3
set track_pitch 0.7
set column_pitch 0.7
set channel_margin 1.2
set device_gap 2.0
set tie_height 2.2

# Ports of the cell, in the schematic's order
set ports {vs1 vs2 vddl vss sel code0 code1 code2 code3 code4 code5 round cal_en
    vdda vwell pbias pcasc itrim cal_high cal_highn}


# --- Netlist ---------------------------------------------------------------

proc read_subcircuits {paths} {
    set subcircuits [dict create]
    foreach path $paths {
        set handle [open $path]
        set text [read $handle]
        close $handle
        regsub -all {\n\+} $text " " text
        set current ""
        foreach line [split $text "\n"] {
            regsub {\s\$.*$} $line "" line
            set words [regexp -all -inline {\S+} $line]
            if {$words eq "" || [string index [lindex $words 0] 0] eq "*"} continue
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                dict set subcircuits $current ports [lrange $words 2 end]
                dict set subcircuits $current elements {}
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string index $first 0] ne "."} {
                set elements [dict get $subcircuits $current elements]
                dict set subcircuits $current elements [lappend elements $words]
            }
        }
    }
    return $subcircuits
}

# Split an element line into name, nodes, model and parameters
proc split_element {words} {
    set nodes {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
}

proc getdef {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return {}
}

proc microns {value} {
    regsub {u$} $value "" value
    return [expr {double($value)}]
}

# Flatten the top cell's instances into devices named INSTANCE.DEVICE
proc flatten {subcircuits top} {
    set devices [dict create]
    foreach element [dict get $subcircuits $top elements] {
        lassign [split_element $element] instance nodes block
        set map [dict create]
        foreach port [dict get $subcircuits $block ports] node $nodes {
            dict set map $port $node
        }
        foreach line [dict get $subcircuits $block elements] {
            lassign [split_element $line] name inner model parameters
            set nets {}
            foreach node $inner {
                if {[dict exists $map $node]} {
                    lappend nets [dict get $map $node]
                } else {
                    lappend nets "$instance.$node"
                }
            }
            dict set devices "$instance.$name" [list $model $nets $parameters]
        }
    }
    return $devices
}

# Split each device into drawn units, one for each finger and each copy
proc expand {devices} {
    global units
    dict for {key device} $devices {
        lassign $device model nets parameters
        set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
        set copies [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        set width [expr {[microns [dict get $parameters w]] / $fingers}]
        set length [microns [dict get $parameters l]]
        set list {}
        for {set index 1} {$index <= $fingers * $copies} {incr index} {
            dict set units "$key.$index" [list $model $nets $width $length]
            lappend list "$key.$index"
            lappend ::drawn_units "$key.$index"
        }
        dict set units $key $list
    }
}

# All drawn units of the named devices
proc of {args} {
    global units
    set list {}
    foreach key $args {
        lappend list {*}[dict get $units $key]
    }
    return $list
}

# A dummy unit with every terminal on one net
set dummy_count 0
proc dummy {model width length net} {
    global units dummy_count
    incr dummy_count
    set key "dummy.$dummy_count"
    dict set units $key [list $model [list $net $net $net $net] $width $length]
    return $key
}


# --- Device cells ----------------------------------------------------------

set generated [dict create]

# Generate a device once for each size, and note its box and terminal labels
proc device_cell {model width length} {
    global generated
    set key "$model $width $length"
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    load generated_devices
    set before [cellname list children generated_devices]
    box 0 0 0 0
    set instance "generated[dict size $generated]"
    switch -glob $model {
        sg13_* {magic::gencell sg13g2::$model $instance w $width l $length nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0}
        rppd - rsil {magic::gencell sg13g2::$model $instance w $width l $length bar 0 guard 0}
        cap_cmim {magic::gencell sg13g2::cap_cmim $instance w $width l $length}
    }
    set name ""
    foreach child [cellname list children generated_devices] {
        if {[lsearch $before $child] < 0} {set name $child}
    }
    load $name
    select top cell
    set info [dict create name $name box [box values] anchor [lrange [box values] 0 1]]
    # Magic places a cell by its fixed box where it has one, not by its extent.
    if {![catch {property FIXED_BBOX} fixed] && $fixed ne ""} {
        dict set info anchor [lrange $fixed 0 1]
    }
    foreach label {D G S R1 R2 C1 C2} {
        if {![catch {findlabel $label}]} {
            lassign [box values] x y
            dict set info $label [list $x $y]
        }
    }
    dict set generated $key $info
    return $info
}


# --- Drawing ---------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

# Stacked vias at a point, from the named metal up to Metal3 or down from
# Metal5, with its landing stretched up or down to the minimum metal area
proc pad {x y from {stretch 0}} {
    global wire
    set half [expr {$wire / 2}]
    set layers [dict get {metal1 {via1 via2} metal2 {via2} metal3 {} metal5 {via4 via3}} $from]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set landing [dict get {metal1 metal2 metal2 metal2 metal3 metal3 metal5 metal4} $from]
    if {$stretch != 0} {
        rect $landing [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect $landing [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $stretch * ($half + 0.2)}]
    }
}

proc hwire {layer x0 x1 y} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {$x - $half}] [expr {$y0 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
}


# --- Rows ------------------------------------------------------------------

# Each row is a list of units with options:
#   -pitch P      centre the units P apart (default: packed with device_gap)
#   -offset X     shift the whole row right by X
#   -gate X       move gate contacts X along the gate strip
#   -down TERMS   terminals that fall to the channel below
set rows {}
proc row {list args} {
    global rows
    set options [dict merge {-pitch 0 -offset 0 -gate 0 -down {}} $args]
    lappend rows [list $list $options]
}

# Terminals of a placed unit: {net pad_x pad_y column_x layer direction}
proc terminals {unit origin_x origin_y options} {
    global units column_pitch
    lassign [dict get $units $unit] model nets width length
    set info [device_cell $model $width $length]
    set down [dict get $options -down]
    set found {}
    switch -glob $model {
        sg13_* {
            lassign [dict get $info D] drain_x drain_y
            lassign [dict get $info S] source_x
            lassign [dict get $info G] gate_x gate_y
            set gate [expr {$gate_x + [dict get $options -gate]}]
            set drain [expr {min($drain_x, $gate - $column_pitch)}]
            set source [expr {max($source_x, $gate + $column_pitch)}]
            set pad_y [expr {$drain_y - 0.155}]
            lassign $nets drain_net gate_net source_net
            lappend found [list $drain_net $drain_x $pad_y $drain metal1 D]
            lappend found [list $gate_net $gate $gate_y $gate metal2 G]
            lappend found [list $source_net $source_x $pad_y $source metal1 S]
        }
        rppd - rsil {
            lassign [dict get $info R1] top_x top_y
            lassign [dict get $info R2] bottom_x bottom_y
            lassign $nets top_net bottom_net
            lappend found [list $top_net $top_x $top_y $top_x metal2 R1]
            lappend found [list $bottom_net $bottom_x $bottom_y [expr {$bottom_x - $column_pitch}] metal2 R2]
        }
        cap_cmim {
            lassign [dict get $info box] left bottom right top
            lassign $nets top_net bottom_net
            lappend found [list $top_net [expr {$left + 4.0}] [expr {$top + 1.6}] [expr {$left + 4.0}] metal5 C1]
            lappend found [list $bottom_net [expr {$left + 1.0}] [expr {$top - 1.0}] [expr {$left + 1.0}] metal5 C2]
        }
    }
    set placed {}
    foreach terminal $found {
        lassign $terminal net x y column layer name
        set direction [expr {[lsearch $down $name] >= 0 ? "down" : "up"}]
        lappend placed [list $net [expr {$origin_x + $x}] [expr {$origin_y + $y}] \
            [expr {$origin_x + $column}] $layer $direction $name]
    }
    return $placed
}

# Reach of a unit's columns beyond its box, left and right
proc reach {unit options} {
    global units wire
    lassign [dict get $units $unit] model nets width length
    set info [device_cell $model $width $length]
    lassign [dict get $info box] left bottom right top
    set low $left
    set high $right
    foreach terminal [terminals $unit 0 0 $options] {
        lassign $terminal net x y column
        set low [expr {min($low, $column - $wire)}]
        set high [expr {max($high, $column + $wire)}]
    }
    return [list $low $high]
}


# --- Placement -------------------------------------------------------------

# Ties under a row of transistors: the strip's type, its net and the well's
proc row_ties {list} {
    global units
    set kinds {}
    set bodies {}
    set thick 0
    foreach unit $list {
        lassign [dict get $units $unit] model nets
        if {![string match sg13_* $model]} {
            return {}
        }
        lappend kinds [string range $model end-3 end]
        lappend bodies [lindex $nets 3]
        if {[string match sg13_hv_* $model]} {set thick 1}
    }
    if {[llength [lsort -unique $kinds]] != 1 || [llength [lsort -unique $bodies]] != 1} {
        error "a row of transistors needs one kind and one body net: $list"
    }
    set prefix [expr {$thick ? "hv" : ""}]
    if {[lindex $kinds 0] eq "pmos"} {
        return [list ${prefix}nsc [lindex $bodies 0] nwell]
    }
    return [list ${prefix}psc [lindex $bodies 0] {}]
}

# The PMOS gate biases ride on vdda, so keep their tracks and trunks beside
# vdda and each other, away from nets that stay near ground.
set shielded {pcasc pbias vdda}
proc shielded_order {nets} {
    global shielded
    set others {}
    foreach net [lsort $nets] {
        if {$net ni $shielded} {lappend others $net}
    }
    foreach net [lreverse $shielded] {
        if {$net in $nets} {lappend others $net}
    }
    return $others
}

# Place every row, then wire every channel
proc build {left} {
    global rows units device_gap channel_margin track_pitch wire ports tie_height shielded

    # Place the units of each row, left to right, and list their terminals
    # with heights from the bottom of the row
    set places {}
    foreach entry $rows {
        lassign $entry list options
        set pitch [dict get $options -pitch]
        set x [expr {$left + [dict get $options -offset]}]
        set ties [row_ties $list]
        set lift [expr {$ties eq "" ? 0 : $tie_height}]
        set height 0
        set index 0
        set row_low 1e9
        set row_high -1e9
        set unit_places {}
        set terminals {}
        foreach unit $list {
            lassign [dict get $units $unit] model nets width length
            set info [device_cell $model $width $length]
            lassign [dict get $info box] box_left box_bottom box_right box_top
            lassign [reach $unit $options] low high
            if {$pitch > 0} {
                set origin_x [expr {$x + ($index + 0.5) * $pitch}]
            } else {
                set origin_x [expr {$x - $low}]
                set x [expr {$origin_x + $high + $device_gap}]
            }
            set origin_y [expr {$lift - $box_bottom}]
            lappend unit_places [list $unit $origin_x $origin_y]
            lappend terminals {*}[terminals $unit $origin_x $origin_y $options]
            set row_low [expr {min($row_low, $origin_x + $low)}]
            set row_high [expr {max($row_high, $origin_x + $high)}]
            # Leave room above a capacitor for its top plate's tab.
            set tab [expr {$model eq "cap_cmim" ? 2.6 : 0}]
            set height [expr {max($height, $lift + $box_top - $box_bottom + $tab)}]
            incr index
        }

        # Run the tie strip under the row, and take its net up at its left end
        set strip {}
        if {$ties ne ""} {
            lassign $ties type net well
            set strip [list $type $well [expr {$row_low - 1.2}] [expr {$row_high + 0.3}] $height $net]
            set tap_x [expr {$row_low - 0.75}]
            lappend terminals [list $net $tap_x 1.1 $tap_x metal1 up T]
        }
        lappend places [list $unit_places $height $terminals $strip $row_low $row_high]
    }

    # Sort each channel's nets, the channel above row i being channel i+1
    set channel_nets [dict create]
    set row_count [llength $places]
    for {set index 0} {$index < $row_count} {incr index} {
        foreach terminal [lindex [lindex $places $index] 2] {
            lassign $terminal net x y column layer direction
            set channel [expr {$direction eq "up" ? $index + 1 : $index}]
            if {$net ni [getdef $channel_nets $channel]} {
                dict lappend channel_nets $channel $net
            }
        }
    }

    # Stack rows and channels from the bottom
    set y 0
    set row_y {}
    set track_y [dict create]
    for {set index 0} {$index <= $row_count} {incr index} {
        set nets [shielded_order [getdef $channel_nets $index]]
        set y [expr {$y + $channel_margin}]
        foreach net $nets {
            dict set track_y "$index $net" $y
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + $channel_margin - $track_pitch + $wire}]
        if {$index < $row_count} {
            lappend row_y $y
            set y [expr {$y + [lindex [lindex $places $index] 1]}]
        }
    }
    set height $y

    # Place the devices and their ties
    load core
    global wells
    set wells [dict create]
    for {set index 0} {$index < $row_count} {incr index} {
        lassign [lindex $places $index] unit_places row_height terminals strip
        set base [lindex $row_y $index]
        foreach place $unit_places {
            lassign $place unit origin_x origin_y
            lassign [dict get $units $unit] model nets width length
            set info [device_cell $model $width $length]
            load core
            lassign [dict get $info anchor] anchor_x anchor_y
            set x [format %.3fum [expr {$origin_x + $anchor_x}]]
            set y [format %.3fum [expr {$base + $origin_y + $anchor_y}]]
            box $x $y $x $y
            getcell [dict get $info name]
        }
        if {$strip ne ""} {
            lassign $strip type well low high top net
            rect [string map {sc sd} $type] $low [expr {$base + 0.8}] $high [expr {$base + 1.4}]
            rect $type [expr {$low + 0.15}] [expr {$base + 0.95}] [expr {$high - 0.15}] [expr {$base + 1.25}]

            # Join the well to the next row's where both hold the same well net.
            set next [lindex [lindex $places [expr {$index + 1}]] 3]
            if {$well ne "" && [lrange $next 0 1] eq [lrange $strip 0 1] && [lindex $next 5] eq $net} {
                set top [expr {[lindex $row_y [expr {$index + 1}]] - $base}]
                set high [expr {max($high, [lindex $next 3])}]
                set low [expr {min($low, [lindex $next 2])}]
            }
            if {$well ne ""} {
                rect $well [expr {$low - 0.8}] $base [expr {$high + 0.8}] [expr {$base + $top}]
                dict lappend wells $net [list [expr {$low - 0.8}] $base [expr {$high + 0.8}] [expr {$base + $top}]]
            }
        }
    }

    # Draw each terminal's column to its track
    set spans [dict create]
    for {set index 0} {$index < $row_count} {incr index} {
        set base [lindex $row_y $index]
        foreach terminal [lindex [lindex $places $index] 2] {
            lassign $terminal net x y column layer direction name
            set y [expr {$base + $y}]
            set channel [expr {$direction eq "up" ? $index + 1 : $index}]
            set track [dict get $track_y "$channel $net"]
            if {$name eq "C1"} {
                # Bring the top plate out on a TopMetal1 tab to a TopVia1 beside the plate.
                rect metal6 [expr {$x - 0.9}] [expr {$y - 2.6}] [expr {$x + 0.9}] [expr {$y + 0.9}]
                rect via5 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
            }
            switch $name {
                G {
                    # Keep a gate's via inside the gate strip, which sits close to the drain and source.
                    rect via2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
                    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.7}]
                }
                D - S {
                    pad $x $y $layer -1
                    rect metal1 [expr {$x - $wire / 2}] [expr {$y - 0.35}] [expr {$x + $wire / 2}] [expr {$y + 0.15}]
                }
                default {
                    pad $x $y $layer [dict get {T 1 C1 1 C2 -1 R1 1 R2 -1} $name]
                }
            }
            if {$column != $x} {hwire metal3 $x $column $y}
            vwire metal3 $column $y $track
            rect via3 [expr {$column - $wire / 2}] [expr {$track - $wire / 2}] \
                [expr {$column + $wire / 2}] [expr {$track + $wire / 2}]
            set key "$channel $net"
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] low high
                dict set spans $key [list [expr {min($low, $column)}] [expr {max($high, $column)}]]
            } else {
                dict set spans $key [list $column $column]
            }
        }
    }

    # Give a trunk to each net in more than one channel, and to each port
    set channels_of [dict create]
    dict for {key span} $spans {
        lassign $key channel net
        dict lappend channels_of $net $channel
    }
    set trunks {}
    foreach net [lsort [dict keys $channels_of]] {
        if {[llength [dict get $channels_of $net]] > 1 || $net in $ports} {
            lappend trunks $net
        }
    }
    # Share trunk places between nets whose spans do not overlap, lowest first
    set spans_of {}
    foreach net $trunks {
        set ys {}
        foreach channel [dict get $channels_of $net] {
            lappend ys [dict get $track_y "$channel $net"]
        }
        set ys [lsort -real $ys]
        lappend spans_of [list $net [lindex $ys 0] [lindex $ys end]]
    }
    set trunk_x [dict create]
    set tops {}
    foreach net $shielded {
        if {[lsearch -index 0 $spans_of $net] < 0} continue
        dict set trunk_x $net [expr {$left - 1.5 - [llength $tops] * $track_pitch}]
        lappend tops 1e9
    }
    foreach entry [lsort -real -index 1 $spans_of] {
        lassign $entry net low high
        if {$net in $shielded} continue
        set slot 0
        while {$slot < [llength $tops] && [lindex $tops $slot] > $low - 2.0} {
            incr slot
        }
        if {$slot == [llength $tops]} {
            lappend tops $high
        } else {
            lset tops $slot $high
        }
        dict set trunk_x $net [expr {$left - 1.5 - $slot * $track_pitch}]
    }
    set x [expr {$left - 1.5 - [llength $tops] * $track_pitch}]

    # Draw the tracks, and the trunks with their vias
    load core
    set trunk_ys [dict create]
    dict for {key span} $spans {
        lassign $key channel net
        lassign $span low high
        set y [dict get $track_y $key]
        if {[dict exists $trunk_x $net]} {
            set low [dict get $trunk_x $net]
            rect via4 [expr {$low - $wire / 2}] [expr {$y - $wire / 2}] [expr {$low + $wire / 2}] [expr {$y + $wire / 2}]
        }
        # Lengthen every track and trunk by a wire's width, for the minimum area of a lone via's landing.
        hwire metal4 [expr {$low - $wire}] [expr {$high + $wire}] $y
        dict lappend trunk_ys $net $y
    }
    foreach net $trunks {
        set ys [lsort -real [dict get $trunk_ys $net]]
        vwire metal5 [dict get $trunk_x $net] [expr {[lindex $ys 0] - $wire}] [expr {[lindex $ys end] + $wire}]
    }

    # Shield the gate biases from the substrate with vdda
    # Lay Metal3 under their trunks and Metal2 under their tracks, and tie
    # both to vdda where a vdda track crosses, since every femtofarad that
    # pbias and pcasc keep to ground moves them when vdda steps.
    set supply_ys [lsort -real [dict get $trunk_ys vdda]]
    set bias_x {}
    set bias_ys {}
    foreach net [lrange $shielded 0 1] {
        lappend bias_x [dict get $trunk_x $net]
        lappend bias_ys {*}[dict get $trunk_ys $net]
    }
    set bias_ys [lsort -real $bias_ys]
    set shield_low [expr {[tcl::mathfunc::min {*}$bias_x] - $wire}]
    set shield_high [expr {[tcl::mathfunc::max {*}$bias_x] + $wire}]
    set shield_x [expr {($shield_low + $shield_high) / 2}]
    rect metal3 $shield_low [lindex $bias_ys 0] $shield_high [lindex $bias_ys end]
    for {set channel 0} {$channel <= [llength $places]} {incr channel} {
        if {![dict exists $spans "$channel vdda"]} continue
        set ys {}
        set high -1e9
        foreach net $shielded {
            if {![dict exists $spans "$channel $net"]} continue
            lappend ys [dict get $track_y "$channel $net"]
            set high [expr {max($high, [lindex [dict get $spans "$channel $net"] 1])}]
        }
        set supply_y [dict get $track_y "$channel vdda"]
        set beside [expr {$supply_y >= [lindex $bias_ys 0] && $supply_y <= [lindex $bias_ys end]}]
        if {[llength $ys] < 2 && !$beside} continue
        if {!$beside} {
            rect metal3 [expr {$shield_x - $wire / 2}] [expr {$supply_y - $wire}] \
                [expr {$shield_x + $wire / 2}] [expr {$supply_y + $wire}]
        }
        rect via3 [expr {$shield_x - $wire / 2}] [expr {$supply_y - $wire / 2}] \
            [expr {$shield_x + $wire / 2}] [expr {$supply_y + $wire / 2}]
        if {[llength $ys] < 2} continue
        set ys [lsort -real $ys]
        rect metal2 $shield_low [expr {[lindex $ys 0] - 0.35}] [expr {$high + 0.6}] [expr {[lindex $ys end] + 0.35}]
        rect via2 [expr {$shield_x - $wire / 2}] [expr {$supply_y - $wire / 2}] \
            [expr {$shield_x + $wire / 2}] [expr {$supply_y + $wire / 2}]
    }

    # Label the ports on their trunks
    foreach net $ports {
        if {![dict exists $trunk_x $net]} {
            error "port $net reaches no terminal"
        }
        set x [dict get $trunk_x $net]
        set y [expr {[lindex [lsort -real [dict get $trunk_ys $net]] end] + $wire / 2 + 0.05}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $net c metal5
        port make
    }
    global placed_rows
    set placed_rows {}
    foreach place $places base $row_y {
        lassign $place unit_places row_height terminals strip row_low row_high
        lappend placed_rows [list $base $row_height $row_low $row_high $strip]
    }
    return [list $x $height]
}

# Ring rows first to last with substrate ties, joined to their NMOS tie strips
proc tie_ring {first last} {
    global placed_rows
    set rows [lrange $placed_rows $first $last]
    set low 1e9
    set high -1e9
    foreach row $rows {
        lassign $row base height row_low row_high
        set low [expr {min($low, $row_low - 4.0)}]
        set high [expr {max($high, $row_high + 3.0)}]
    }
    lassign [lindex $rows 0] bottom
    set previous [lindex $placed_rows [expr {$first - 1}]]
    set bottom [expr {([lindex $previous 0] + [lindex $previous 1] + $bottom) / 2}]
    lassign [lindex $rows end] base height
    set top [expr {$base + $height + 2.0}]

    # Draw the four sides as tie strips
    foreach side [list \
            [list $low $bottom $high [expr {$bottom + 0.6}]] \
            [list $low [expr {$top - 0.6}] $high $top] \
            [list $low $bottom [expr {$low + 0.6}] $top] \
            [list [expr {$high - 0.6}] $bottom $high $top]] {
        lassign $side x0 y0 x1 y1
        rect hvpsd $x0 $y0 $x1 $y1
        rect hvpsc [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    }

    # Run each NMOS row's strip out to the ring, which puts the ring on vss
    foreach row $rows {
        lassign $row base height row_low row_high strip
        if {[lindex $strip 0] eq "hvpsc"} {
            set start [lindex $strip 2]
            rect hvpsd $low [expr {$base + 0.8}] $start [expr {$base + 1.4}]
            rect hvpsc [expr {$low + 0.15}] [expr {$base + 0.95}] [expr {$start - 0.15}] [expr {$base + 1.25}]
        }
    }
}

# Area and edge of a stack of well bands, each reaching the next one's bottom
proc well_measure {bands} {
    set area 0
    set edge 0
    set previous {}
    foreach band [lsort -real -index 1 $bands] {
        lassign $band x0 y0 x1 y1
        set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
        set edge [expr {$edge + 2 * ($y1 - $y0)}]
        if {$previous eq "" || [lindex $previous 3] < $y0} {
            if {$previous ne ""} {
                set edge [expr {$edge + [lindex $previous 2] - [lindex $previous 0]}]
            }
            set edge [expr {$edge + $x1 - $x0}]
        } else {
            set edge [expr {$edge + abs($x0 - [lindex $previous 0]) + abs($x1 - [lindex $previous 2])}]
        }
        set previous $band
    }
    set edge [expr {$edge + [lindex $previous 2] - [lindex $previous 0]}]
    return [list $area $edge]
}


# --- Floorplan -------------------------------------------------------------

set units [dict create]
set drawn_units {}
set circuits {}
foreach name {supply_mux reference trim_dac level_shifter core} {
    lappend circuits [file join $root circuits $name.sp]
}
set subcircuits [read_subcircuits $circuits]
expand [flatten $subcircuits core]

# Matched PMOS array
# The reference's mirror units and the DAC's units share one array of
# 8 columns and 16 rows. Each group takes pairs of places that are
# symmetric about the centre, so that every group has the same centroid.
set columns 8
set array_rows 16
set array_pitch 15.0

# groups: name, units, cascodes drawn above them
set groups [dict create]
set fixed {}
for {set index 1} {$index <= 37} {incr index} {
    lappend fixed {*}[of Xdac.XF$index]
}
dict set groups fixed [list $fixed [of Xdac.XFC]]
for {set bit 0} {$bit < 6} {incr bit} {
    set list {}
    for {set index 1} {$index <= (1 << $bit)} {incr index} {
        lappend list {*}[of Xdac.XB${bit}U$index]
    }
    dict set groups bit$bit [list $list [of Xdac.XB${bit}C]]
}
dict set groups half [list [of Xdac.XH2 Xdac.XH1] [of Xdac.XHC]]
dict set groups left [list [of Xreference.XM3] [of Xreference.XM3C]]
dict set groups right [list [of Xreference.XM4] [of Xreference.XM4C]]
dict set groups ncasc [list [of Xreference.XM7] {}]
dict set groups pcasc [list [of Xreference.XM6] {}]
dict set groups release [list [of Xreference.XMRP] {}]

# Put the four odd units in the two pairs at the centre
set place [dict create]
set taken [dict create]
proc take {group row column} {
    global place taken
    set count [getdef $taken $group]
    if {$count eq ""} {set count 0}
    dict set place "$row $column" [list $group $count]
    dict set taken $group [expr {$count + 1}]
}
take fixed 7 3
take bit0 8 4
take pcasc 7 4
take release 8 3

# Order the other pairs from the centre out
set pairs {}
for {set row 0} {$row < $array_rows / 2} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[dict exists $place "$row $column"]} continue
        set across [expr {($column - ($columns - 1) / 2.0) * $array_pitch}]
        set up [expr {($row - ($array_rows - 1) / 2.0) * 2 * $array_pitch}]
        lappend pairs [list [expr {$across * $across + $up * $up}] $row $column]
    }
}
set pairs [lsort -real -index 0 $pairs]

# Give each pair to the group furthest behind its share, dummies last
set wanted [dict create]
dict for {name group} $groups {
    dict set wanted $name [expr {[llength [lindex $group 0]] / 2}]
}
dict set wanted dummy [expr {[llength $pairs] - [tcl::mathop::+ {*}[dict values $wanted]]}]
set given [dict create]
foreach name [dict keys $wanted] {dict set given $name 0}
set remaining [llength $pairs]
foreach pair $pairs {
    lassign $pair distance row column
    set best ""
    set best_share -1
    dict for {name count} $wanted {
        if {$name eq "dummy" && $remaining > [dict get $wanted dummy]} continue
        set left [expr {$count - [dict get $given $name]}]
        if {$left <= 0} continue
        set share [expr {double($left) / $count}]
        if {$share > $best_share} {
            set best $name
            set best_share $share
        }
    }
    dict incr given $best
    incr remaining -1
    take $best $row $column
    take $best [expr {$array_rows - 1 - $row}] [expr {$columns - 1 - $column}]
}

# Report each group's centroid, in places from the array's centre
set sums [dict create]
dict for {key entry} $place {
    lassign $key row column
    set name [lindex $entry 0]
    lassign [getdef $sums $name] count across up
    if {$count eq ""} {lassign {0 0 0} count across up}
    dict set sums $name [list [expr {$count + 1}] [expr {$across + $column - ($columns - 1) / 2.0}] \
        [expr {$up + $row - ($array_rows - 1) / 2.0}]]
}
dict for {name sum} $sums {
    lassign $sum count across up
    puts [format "array group %-8s %3d units, centroid %+.3f columns, %+.3f rows" $name $count \
        [expr {$across / $count}] [expr {$up / $count}]]
}

# Unit and cascode of one place
proc slot {row column} {
    global place groups
    lassign [dict get $place "$row $column"] name index
    if {$name eq "dummy"} {
        return [list [dummy sg13_hv_pmos 1.0 10.0 vdda] [dummy sg13_hv_pmos 2.0 2.0 vdda]]
    }
    lassign [dict get $groups $name] list cascodes
    set cascode [lindex $cascodes $index]
    if {$cascode eq ""} {
        set cascode [dummy sg13_hv_pmos 2.0 2.0 vdda]
    }
    return [list [lindex $list $index] $cascode]
}

# Rows of the array, each cascode row above its unit row, with dummies around
proc dummy_row {} {
    global columns
    set list {}
    for {set column -1} {$column <= $columns} {incr column} {
        lappend list [dummy sg13_hv_pmos 1.0 10.0 vdda]
    }
    return $list
}
row [dummy_row] -pitch $array_pitch -gate -2.5
for {set row 0} {$row < $array_rows} {incr row} {
    set unit_row [list [dummy sg13_hv_pmos 1.0 10.0 vdda]]
    set cascode_row [list [dummy sg13_hv_pmos 2.0 2.0 vdda]]
    for {set column 0} {$column < $columns} {incr column} {
        lassign [slot $row $column] unit cascode
        lappend unit_row $unit
        lappend cascode_row $cascode
    }
    lappend unit_row [dummy sg13_hv_pmos 1.0 10.0 vdda]
    lappend cascode_row [dummy sg13_hv_pmos 2.0 2.0 vdda]
    row $unit_row -pitch $array_pitch -gate -2.5
    row $cascode_row -pitch $array_pitch -offset 2.5 -down S
}
row [dummy_row] -pitch $array_pitch -gate -2.5

# DAC switches
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switches {*}[of Xdac.XB${bit}ON Xdac.XB${bit}OFF]
}
row [concat $switches [of Xdac.XHON Xdac.XHOFF]]

# Reference NMOS pair
# Nine units of four fingers, M1 in the centre and its eight copies around it.
set pair {{XM21 XM22 XM23} {XM24 XM1 XM25} {XM26 XM27 XM28}}
foreach line $pair {
    set list {}
    foreach name $line {
        lappend list {*}[of Xreference.$name]
    }
    row $list
}
row [of Xreference.XM2C]

# Reference bias, start-up and degeneration
row [of Xreference.XM8A Xreference.XM8B Xreference.XM9A Xreference.XM9B]
row [of Xreference.XMSD Xreference.XMR Xreference.XMRD Xreference.XMINJ Xreference.XMINJC]
row [of Xreference.XMSU]
set segments {}
for {set index 1} {$index <= 32} {incr index} {
    lappend segments {*}[of Xreference.XR$index]
}
row $segments
row [of Xreference.XCS Xreference.XCR Xreference.XCP]
row [of Xreference.XCC]


# Code shifters
# Each kind of transistor has its own row: the inverters on vddl, the
# pull-downs with the keepers, and the cross-coupled loads on vdda.
set shifters {Xshift0 Xshift1 Xshift2 Xshift3 Xshift4 Xshift5 Xshift6 Xshift7}
foreach half {{0 1 2 3} {4 5 6 7}} {
    set list {}
    foreach index $half {
        lappend list {*}[of Xshift$index.XMI1N Xshift$index.XMI2N Xshift$index.XMN1 Xshift$index.XMN2 \
            Xshift$index.XMK1 Xshift$index.XMK2]
    }
    row $list
}
set inverters {}
set loads {}
foreach shifter $shifters {
    lappend inverters {*}[of $shifter.XMI1P $shifter.XMI2P]
    lappend loads {*}[of $shifter.XMP1 $shifter.XMP2]
}
row $inverters
row $loads

# Supply multiplexer
# Its PMOS rows share one well on vwell, at the top, away from the matched
# arrays, and a ring of substrate ties surrounds its rows.
set mux_first [llength $rows]
row [of Xmux.XMI1N Xmux.XMI2N Xmux.XM1 Xmux.XM2 Xmux.XMG1A Xmux.XMG1B Xmux.XMG4 Xmux.XMAB9 Xmux.XMAC3 Xmux.XMAC4 \
    Xmux.XMAI1N Xmux.XMAI2N]
row [of Xmux.XMD1NA Xmux.XMD1NB Xmux.XMD1NC Xmux.XMD2NA Xmux.XMD2NB Xmux.XMD2NC \
    Xmux.XMB1N Xmux.XMB2N Xmux.XMB3N Xmux.XMB4N]
row [of Xmux.XMAB1 Xmux.XMAB2 Xmux.XMAB3]
row [of Xmux.XMAB4 Xmux.XMAB5 Xmux.XMAB6]
row [of Xmux.XMAB7 Xmux.XMAB8]
row [of Xmux.XMI1P Xmux.XMI2P]
row [of Xmux.XMG2A Xmux.XMG2B]
row [of Xmux.XMG2C Xmux.XMG2D]
row [of Xmux.XMD1PA Xmux.XMD1PB Xmux.XMD1PC Xmux.XMD2PA Xmux.XMD2PB Xmux.XMD2PC Xmux.XM3 Xmux.XM4 Xmux.XMG3 \
    Xmux.XMB1P Xmux.XMB2P]
row [of Xmux.XM5 Xmux.XM6 Xmux.XMAS1 Xmux.XMAS2 Xmux.XMAC1 Xmux.XMAC2 Xmux.XMAH1 Xmux.XMAH2 Xmux.XMAI1P Xmux.XMAI2P \
    Xmux.XMAO1 Xmux.XMAO2 Xmux.XMB3P Xmux.XMB4P]
row [of Xmux.XM7]
row [of Xmux.XM8]
row [of Xmux.XCG1 Xmux.XCG2 Xmux.XCW Xmux.XCD1 Xmux.XCD2]
set mux_last [expr {[llength $rows] - 1}]


# --- Build -----------------------------------------------------------------

# Check that each unit of the schematic stands in exactly one row
set count [dict create]
foreach entry $rows {
    foreach unit [lindex $entry 0] {
        dict incr count $unit
    }
}
foreach unit $drawn_units {
    if {[getdef $count $unit] != 1} {
        error "unit $unit stands in [getdef $count $unit] rows"
    }
}
puts "[llength $drawn_units] units of the schematic in [llength $rows] rows"

load core
set size [build 0]
load core
tie_ring $mux_first $mux_last
select top cell
puts "core box [box values]"

# Area and edge of the multiplexer's well, for its junction model
lassign [well_measure [dict get $wells vwell]] area edge
puts [format "vwell well: %.0f um2, %.0f um of edge" $area $edge]
gds write $output
puts "wrote $output"
quit -noprompt
