# FCICON core layout, drawn in Magic from the core's parameter file and its
# netlist. Run by `make layout`, which writes build/gds/fcicon.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
source [file join $root layout params.tcl]
source [file join $root layout placement.tcl]

# Inputs
set instances [params::netlist [file join $root design fcicon.spice] fcicon]
set sizes [params::read [file join $root design fcicon_params.tcl]]
params::check $instances $sizes

# Dummies at the row ends, all terminals on their rail.
foreach {name base rail} {
    dummy_nmirror_left Mn2 vss  dummy_nmirror_right Mn2 vss
    dummy_n1_left Mn1 vss       dummy_n1_right Mn1 vss
    dummy_p1_left Mp1 vdd       dummy_p1_right Mp1 vdd
    dummy_pmirror_left Mp2 vdd  dummy_pmirror_right Mp2 vdd
} {
    set entry [dict get $sizes $base]
    dict set instances $name [dict create model [dict get $entry type] \
        nets [list $rail $rail $rail $rail] sizes {} base $base]
}

proc instance_nets {instance} {
    return [dict get $instance nets]
}

proc is_pmos {instance} {
    return [string match pfet* [dict get $instance model]]
}

proc is_native {instance} {
    return [string match *nvt [dict get $instance model]]
}

proc is_resistor {instance} {
    return [string match res_* [dict get $instance model]]
}

proc is_mos {instance} {
    return [string match *fet_* [dict get $instance model]]
}

# Instances of one parameter entry in netlist order, XMp1_1 to XMp1_14.
proc units {base} {
    global instances
    if {[dict exists $instances $base]} {
        return [list $base]
    }
    set names {}
    dict for {name instance} $instances {
        if {[params::base_name $name] eq $base} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "the netlist has no instance of $base"
    }
    return [lsort -dictionary $names]
}

# Row entries are parameter names, dummies or {centroid FIRST SECOND MIDDLE};
# each stands for all its units in netlist order.
proc expand {entries} {
    set names {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "centroid"} {
            lassign $entry -> first second middle
            lappend names {*}[common_centroid [units $first] [units $second] [units $middle]]
        } else {
            lappend names {*}[units $entry]
        }
    }
    return $names
}

# Floor plan, bottom to top
# A guard group sits in the p+ guard ring of the input pair and its replica.
# The source resistors are not listed, since each goes into the band under
# the unit whose source it feeds.
set plan {
    nmirror up   {ptap {dummy_nmirror_left {centroid Mn3 Mn2 Mn4} dummy_nmirror_right Mnc Mln Cnc Mb6 Mb7 Mb11 Mb13 Mb19 Ma5 Ma6}}
    n1      down {ptap {dummy_n1_left Mn1 dummy_n1_right Mb2 Mb3 Mb12 Mb14 Mb18} ptap {Mfn} ntap {Mfp} ptap {Ma7 Ma8 Mi2 Mi4 Mw2}}
    input   up   {guard {Mf Mrn Mni Mpi Mrp} ptap {Mr1 Ms2 Ms3 Md Rd Rr Ra Rc Rb Mr2}}
    p1      down {ntap {dummy_p1_left Mp1 dummy_p1_right}}
    pmirror up   {ntap {dummy_pmirror_left {centroid Mp3 Mp2 Mp4} dummy_pmirror_right Mpc Mlp Mb9 Mb17 Mb15 Mb5 Mb8 Mb10 Mrk}}
    pbias   up   {ntap {Mb4 Mb16 Mr3 Mr4 Mb1 Cr Cpc Ms1a Ms1b Mt1 Mi1 Mi3 Mw1} none {Rf3 Rf4}}
    nfilter up   {ptap {Cf1} none {Rf1}}
    pfilter up   {ntap {Cf2} none {Rf2 Rbs}}
}

# Groups nested under a row
# They fill the free band under the n-well of a row that routes up, right
# of its resistors, and route down to the channel below, which that row
# leaves free.
set nested {
    pbias {ptap {Ma1 Ma2} ntap {Ma3 Ma4}}
}

# MIM capacitors over rows, left to right
# Ci lies over the top row because beside Cf3 and Cf4 it would leave the
# spines that cross the NMOS filter row too few gaps.
set stacked_rows {
    nfilter {Cf3 Cf4 Ct}
    pfilter {Ci Cj}
}

set floorplan {}
foreach {row direction groups} $plan {
    set expanded {}
    foreach {ring entries} $groups {
        lappend expanded $ring [expand $entries]
    }
    lappend floorplan $row $direction $expanded
}
set nested_groups [dict create]
dict for {row groups} $nested {
    set expanded {}
    foreach {ring entries} $groups {
        lappend expanded $ring [expand $entries]
    }
    dict set nested_groups $row $expanded
}

proc group_names {groups} {
    set names {}
    foreach {ring group} $groups {
        lappend names {*}$group
    }
    return $names
}

# Source resistors. A net that joins only a MOS unit's source and one end of
# a resistor left out of the rows, whose other end is a rail, is drawn
# locally in the band under the unit.
set placed_names {}
foreach {row direction groups} $floorplan {
    lappend placed_names {*}[group_names $groups]
}
set rows_up {}
foreach {row direction groups} $floorplan {
    if {$direction eq "up" && $row ne [lindex $floorplan 0]} {
        lappend rows_up $row
    }
}
dict for {row groups} $nested_groups {
    if {$row ni $rows_up} {
        error "groups are nested in row $row, which routes down or has no channel below"
    }
    lappend placed_names {*}[group_names $groups]
}
dict for {row capacitors} $stacked_rows {
    if {$row ni $rows_up} {
        error "capacitors are stacked over row $row, which routes down or has no channel below"
    }
    if {[dict exists $nested_groups $row]} {
        error "capacitors are stacked over row $row, whose nested groups route down under them"
    }
    set units {}
    foreach capacitor $capacitors {
        if {[llength [units $capacitor]] != 1} {
            error "$capacitor has more than one unit and cannot take part in a stack"
        }
        set name [units $capacitor]
        if {![string match cap_mim* [dict get $instances $name model]]} {
            error "$name is no MIM capacitor and cannot be stacked over row $row"
        }
        lappend units $name
        lappend placed_names $name
    }
    dict set stacked_rows $row $units
}
set users [dict create]
dict for {name instance} $instances {
    set index 0
    foreach net [instance_nets $instance] {
        dict lappend users $net [list $name $index]
        incr index
    }
}
set source_resistor [dict create]
set local_nets {}
dict for {net terminals} $users {
    if {[llength $terminals] != 2} continue
    foreach {unit resistor} [list {*}$terminals [lindex $terminals 1] [lindex $terminals 0]] {
        lassign $unit unit_name unit_terminal
        lassign $resistor resistor_name resistor_terminal
        set unit_instance [dict get $instances $unit_name]
        set resistor_instance [dict get $instances $resistor_name]
        if {![is_mos $unit_instance] || $unit_terminal != 2} continue
        if {![is_resistor $resistor_instance] || $resistor_terminal > 1} continue
        if {$resistor_name in $placed_names} continue
        set rail [lindex [instance_nets $resistor_instance] [expr {1 - $resistor_terminal}]]
        if {$rail ni {vdd vss}} continue
        dict set source_resistor $unit_name [dict create name $resistor_name \
            end $resistor_terminal net $net rail $rail]
        lappend placed_names $resistor_name
        lappend local_nets $net
    }
}

# every instance placed once
foreach name [dict keys $instances] {
    if {[llength [lsearch -all -exact $placed_names $name]] != 1} {
        error "instance $name is not placed exactly once in the floor plan"
    }
}

# Gap between neighbours
# A MIM capacitor's plate keeps 1.2 um from the metal 3 pin stacks of its
# left neighbour.
proc gap {left right} {
    if {$left eq ""} {
        return 0
    }
    if {[string match cap_mim* [dict get $left model]]} { return 4.0 }
    if {[string match cap_mim* [dict get $right model]]} { return 1.8 }
    if {[is_native $left] || [is_native $right]} { return 2.0 }
    if {[is_pmos $left] != [is_pmos $right]} { return 2.0 }
    if {[is_pmos $left] && [lindex [instance_nets $left] 3] ne [lindex [instance_nets $right] 3]} {
        return 2.0
    }
    if {[is_resistor $left]} { return 1.0 }
    return 0.8
}

# Gap between two source resistors of a band
set band_gap 0.9

# Height from the band's resistors to the bottom of the MOS units: in a ptap
# ring the two share the ring, and under an ntap ring the n-well and its
# ring lie in between.
set band_clearance [dict create ptap 0.6 ntap 1.3]

# Margins of each kind of ring around its devices: left, bottom, right, top.
# A row that routes down takes its gate pins further out to the left.
proc ring_margins {ring direction} {
    set left [expr {$direction eq "down" ? 1.2 : 1.0}]
    switch -- $ring {
        ptap - ntap { return [list $left 0.6 0.6 0.6] }
        guard { return {1.5 1.2 1.5 1.2} }
        none { return {0 0.2 0 0} }
    }
}

# Space between two groups' rings in one row
set group_space 1.2

# Devices that keep their own tap ring: the PMOS devices of the input pair's
# ring, whose wells sit on in and mid, and the resistors of the rows.
proc own_ring {ring instance} {
    if {[is_resistor $instance]} { return 1 }
    return [expr {$ring eq "guard" && [is_pmos $instance]}]
}

# Nets of each row that leave it up or down, and those of its nested groups
# and stacked capacitors, which leave it down. Local source nets stay in the
# band.
proc groups_nets {groups} {
    global instances local_nets
    set nets {}
    foreach {ring names} $groups {
        foreach name $names {
            lappend nets {*}[instance_nets [dict get $instances $name]]
        }
        switch -- $ring {
            ptap - guard { lappend nets vss }
            ntap { lappend nets vdd }
        }
    }
    set nets [lsort -unique $nets]
    foreach net $local_nets {
        set nets [lsearch -all -inline -not -exact $nets $net]
    }
    return $nets
}

set row_nets [dict create]
set down_nets [dict create]
foreach {row direction groups} $floorplan {
    dict set row_nets $row [groups_nets $groups]
    set nets {}
    if {[dict exists $nested_groups $row]} {
        lappend nets {*}[groups_nets [dict get $nested_groups $row]]
    }
    if {[dict exists $stacked_rows $row]} {
        foreach capacitor [dict get $stacked_rows $row] {
            lappend nets {*}[instance_nets [dict get $instances $capacitor]]
        }
    }
    dict set down_nets $row [lsort -unique $nets]
}

# Channel above each row, holding the nets that the rows on either side
# bring to it. The last row has one only if it routes up.
set rows [dict keys $row_nets]
set channel_nets [dict create]
for {set index 0} {$index < [llength $rows]} {incr index} {
    set below [lindex $rows $index]
    set nets {}
    if {[lindex $floorplan [expr {3 * $index + 1}]] eq "up"} {
        lappend nets {*}[dict get $row_nets $below]
    }
    if {$index < [llength $rows] - 1} {
        set above [lindex $rows [expr {$index + 1}]]
        if {[lindex $floorplan [expr {3 * ($index + 1) + 1}]] eq "down"} {
            lappend nets {*}[dict get $row_nets $above]
        }
        lappend nets {*}[dict get $down_nets $above]
    }
    dict set channel_nets $below [lsort -unique $nets]
}

proc entry_of {name} {
    global instances sizes
    set instance [dict get $instances $name]
    set base [expr {[dict exists $instance base] ? [dict get $instance base] : [params::base_name $name]}]
    return [dict get $sizes $base]
}

# Width and height of an instance's fixed box as the generator draws it
proc footprint {name guard} {
    set entry [entry_of $name]
    set view [layout::view [dict get $entry type] [generator_parameters $entry $guard]]
    lassign [dict get $view fixed] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# One group of a row from its ring's left edge x0 and bottom y0. Returns the
# placed devices, the band's resistors and the ring's box.
proc draw_group {ring names direction x0 y0} {
    global instances source_resistor band_gap band_clearance
    lassign [ring_margins $ring $direction] left bottom right top

    # band of source resistors under the units
    set band 0
    foreach name $names {
        if {[dict exists $source_resistor $name]} {
            lassign [footprint [dict get $source_resistor $name name] 0] width height
            set band [expr {max($band, $height)}]
        }
    }
    set band_y [expr {$y0 + $bottom}]
    set ring_bottom $y0
    set unit_y $band_y
    if {$band > 0} {
        set unit_y [expr {$band_y + $band + [dict get $band_clearance $ring]}]
        if {$ring eq "ntap"} {
            set band_y $y0
            set unit_y [expr {$y0 + $band + [dict get $band_clearance $ring]}]
            set ring_bottom [expr {$unit_y - $bottom}]
        }
    }

    # Columns left to right, each a device with its resistor centred under
    # it. Units and dummies stand on the band; in a ptap ring the other
    # devices stand on the ring's floor beside it.
    set unit_right [expr {$x0 + $left}]
    set band_right $unit_right
    set previous ""
    set devices {}
    set band_devices {}
    foreach name $names {
        set instance [dict get $instances $name]
        set entry [entry_of $name]
        set guard [own_ring $ring $instance]
        lassign [footprint $name $guard] width
        set resistor ""
        set standing $unit_y
        set spacing [gap $previous $instance]

        # In a row that routes down, a gate pin that cannot sit inside its
        # device keeps its via stack clear of the left neighbour's last stripe.
        if {$direction eq "down" && [is_mos $instance] &&
            ![layout::gate_inside [dict get $entry type] [generator_parameters $entry $guard]]} {
            set spacing [expr {max($spacing, 1.2)}]
        }
        if {$previous eq ""} {
            set centre [expr {$unit_right + $width / 2.0}]
        } else {
            set centre [expr {$unit_right + $spacing + $width / 2.0}]
        }
        if {[dict exists $source_resistor $name]} {
            set resistor [dict get $source_resistor $name]
            lassign [footprint [dict get $resistor name] 0] resistor_width
            set clear [expr {$band_right == $x0 + $left ? 0 : $band_gap}]
            set centre [expr {max($centre, $band_right + $clear + $resistor_width / 2.0)}]
        } elseif {$ring eq "ptap" && $band > 0 && ![dict exists $instance base]} {
            set standing $band_y
            if {$band_right > $x0 + $left} {
                set centre [expr {max($centre, $band_right + $spacing + $width / 2.0)}]
            }
        }
        set device [layout::place $name [dict get $entry type] [generator_parameters $entry $guard] \
            [layout::snap [expr {$centre - $width / 2.0}]] $standing]
        dict set device guard $guard
        dict set device instance $instance
        set unit_right [lindex [dict get $device box] 2]
        if {$standing == $band_y && $band > 0} {
            set band_right $unit_right
        }
        if {$resistor ne ""} {
            set resistor_entry [entry_of [dict get $resistor name]]
            set placed [layout::place [dict get $resistor name] [dict get $resistor_entry type] \
                [generator_parameters $resistor_entry 0] \
                [layout::snap [expr {$centre - $resistor_width / 2.0}]] $band_y]
            dict set device resistor [dict merge $resistor [dict create device $placed]]
            lappend band_devices $placed
            set band_right [lindex [dict get $placed box] 2]
        }
        lappend devices $device
        set previous $instance
    }

    # ring box
    set x2 -1e9
    set y2 -1e9
    foreach device $devices {
        lassign [dict get $device box] a b c d
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    foreach device $band_devices {
        set x2 [expr {max($x2, [lindex [dict get $device box] 2])}]
    }
    set box [list $x0 $ring_bottom [expr {$x2 + $right}] [expr {$y2 + $top}]]
    return [dict create devices $devices band $band_devices box $box]
}

# Stacked MIM capacitors over a row
# A plate keeps 1.34 um from other metal 3 (capm.11) and we leave 1.45 um to
# the channel tracks, whose edges lie 0.83 um above the top ring line and
# 1.23 um below the bottom one. Returns the lowest top ring line that keeps
# the plates clear of the channel above.
proc draw_stacked {capacitors row box bottom} {
    set clearance 1.45

    # width of the stack, which the row must cover
    set total 0
    set previous ""
    foreach name $capacitors {
        set instance [dict get $::instances $name]
        lassign [footprint $name 0] width
        if {$previous ne ""} {
            set total [expr {$total + [gap $previous $instance]}]
        }
        set total [expr {$total + $width}]
        set previous $instance
    }
    lassign $box hx1 hy1 hx2 hy2
    if {$total > $hx2 - $hx1} {
        error "the capacitors $capacitors are wider than row $row, which carries them"
    }

    # capacitors centred on the row
    set x [expr {($hx1 + $hx2 - $total) / 2.0}]
    set previous ""
    set need $bottom
    foreach name $capacitors {
        set instance [dict get $::instances $name]
        set entry [entry_of $name]
        set parameters [generator_parameters $entry 0]
        set view [layout::view [dict get $entry type] $parameters]
        lassign [dict get $view fixed] fixed_left fixed_bottom fixed_right fixed_top
        set plate_low 1e9
        set plate_high -1e9
        foreach layer {mimcap mimcapcontact} {
            if {![dict exists $view layers $layer]} continue
            foreach rectangle [dict get $view layers $layer] {
                set plate_low [expr {min($plate_low, [lindex $rectangle 1] - $fixed_bottom)}]
                set plate_high [expr {max($plate_high, [lindex $rectangle 3] - $fixed_bottom)}]
            }
        }
        if {$previous ne ""} {
            set x [expr {$x + [gap $previous $instance]}]
        }
        set y [expr {($hy1 + $hy2 - ($fixed_top - $fixed_bottom)) / 2.0}]
        set y [expr {max($y, $bottom - 1.23 + $clearance - $plate_low)}]
        set device [layout::place $name [dict get $entry type] $parameters \
            [layout::snap $x] [layout::snap $y]]
        layout::connect_mim $device {*}[instance_nets $instance]
        layout::keep_clear {*}[dict get $device paint]
        set need [expr {max($need, $y + $plate_high + $clearance - 0.83)}]
        set x [lindex [dict get $device box] 2]
        set previous $instance
    }
    return $need
}

# One group of a row drawn from x y and wired: its devices' terminals, its
# band's source links and its tap ring, with the ring's pin at the corner that
# faces the channel. Returns the group as draw_group does.
proc draw_wired_group {row index ring names direction x y} {
    set layout::direction $direction
    set group [draw_group $ring $names $direction $x $y]
    set devices [dict get $group devices]
    layout::row ${row}_$index [concat $devices [dict get $group band]]
    lassign [dict get $group box] x1 y1 x2 y2
    # group box, for the log
    puts [format "layout: row %s group %s from %.2f %.2f to %.2f %.2f" $row $index $x1 $y1 $x2 $y2]
    set rail [expr {$ring eq "ntap" ? "vdd" : "vss"}]

    # terminals
    foreach device $devices {
        set nets [instance_nets [dict get $device instance]]
        switch -glob -- [dict get $device type] {
            res_* { layout::connect_resistor $device {*}$nets }
            cap_mim* { layout::connect_mim $device {*}$nets }
            default {
                if {![dict get $device guard]} {
                    lset nets 3 ""
                }
                set local [dict exists $device resistor]
                set sources [layout::connect_mos $device {*}$nets $local]
                if {$local} {
                    set resistor [dict get $device resistor]
                    if {[dict get $resistor rail] ne $rail || $ring eq "none"} {
                        error "[dict get $resistor name] ends on [dict get $resistor rail], which the $ring ring of row $row does not carry"
                    }
                    set bar [expr {[lindex [dict get $device box] 1] - 0.3}]
                    layout::source_link $sources [dict get $resistor device] \
                        [dict get $resistor end] [dict get $resistor net] \
                        [layout::snap $bar] [layout::snap $y1]
                }
            }
        }
    }

    # tap ring
    if {$ring ne "none"} {
        layout::guard_ring [expr {$ring eq "ntap" ? "ntap" : "ptap"}] $x1 $y1 $x2 $y2
        if {$direction eq "up"} {
            layout::pin $rail $x1 $y2
        } else {
            layout::pin $rail $x2 $y1
        }
    }
    return $group
}

# Space from a nested group's ring up to the ring of its row, the same as
# between groups of a row but where two n-wells face each other, which keep
# 1.27 um apart (nwell.2a) and each reach 0.4 um beyond their ring.
proc nested_clearance {ring} {
    return [expr {$ring eq "ntap" ? 2.1 : $::group_space}]
}

# Groups nested under a row, left to right from its band resistors, routing
# down. Each must stay clear of the row's own groups.
proc draw_nested {row groups host_groups y} {
    global group_space
    set x [lindex [dict get [lindex $host_groups 0] box] 0]
    foreach group $host_groups {
        foreach device [dict get $group band] {
            set x [expr {max($x, [lindex [dict get $device box] 2] + $group_space)}]
        }
    }
    set index 0
    foreach {ring names} $groups {
        set group [draw_wired_group $row nested_$index $ring $names down $x $y]
        lassign [dict get $group box] x1 y1 x2 y2
        foreach host $host_groups {
            lassign [dict get $host box] a b c d
            if {$x2 + $group_space > $a && $x1 - $group_space < $c && $y2 + [nested_clearance $ring] > $b} {
                error "the group of [join $names {, }] nested in row $row reaches into a group of that row"
            }
        }
        set x [expr {$x2 + $group_space}]
        incr index
    }
}

# Drawing
layout::start fcicon [file join $root build layout fcicon]
set layout::ports {in outa outb vref vdd vss}
set y 0
foreach {row direction groups} $floorplan {
    set x 0
    set top $y
    set index 0
    set drawn {}
    foreach {ring names} $groups {
        set group [draw_wired_group $row $index $ring $names $direction $x [expr {$y + 0.4}]]
        lappend drawn $group
        lassign [dict get $group box] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + $group_space}]
        incr index
    }
    if {[dict exists $nested_groups $row]} {
        draw_nested $row [dict get $nested_groups $row] $drawn [expr {$y + 0.4}]
    }

    # stacked capacitors over the row
    if {[dict exists $stacked_rows $row]} {
        set box [dict get [lindex $drawn 0] box]
        foreach group [lrange $drawn 1 end] {
            lassign [dict get $group box] a b c d
            set box [list [lindex $box 0] [expr {min([lindex $box 1], $b)}] $c [expr {max([lindex $box 3], $d)}]]
        }
        set need [draw_stacked [dict get $stacked_rows $row] $row $box [expr {$y + 0.4}]]
        set top [expr {max($top, $need)}]
    }

    # channel above, where a row on either side brings nets to it
    if {[dict exists $channel_nets $row] && [llength [dict get $channel_nets $row]]} {
        set y [layout::channel $row [expr {$top + 0.5}] [dict get $channel_nets $row]]
        set y [expr {$y + 0.5}]
    } else {
        set y [expr {$top + 0.6}]
    }
}

layout::route
set index 1
foreach net $layout::ports {
    layout::label_port $net $index
    incr index
}

# Output
select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds fcicon.gds]
