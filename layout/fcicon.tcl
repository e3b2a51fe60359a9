# FCICON core layout, drawn in Magic from the core's parameter file and its
# netlist. Run by `make layout`, which writes build/gds/fcicon.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
source [file join $root layout params.tcl]

# Length that Magic's extraction adds to a bent resistor of a given count of
# segments, over the sum of its drawn segments. Both were read from the
# extraction of the generator's resistors of 2 and 4 segments. The high_po
# generator draws its end contacts 2.16 um into the body, so that resistor
# extracts shorter than drawn, and its figure holds for segments of 3 um and
# more only, below which the extraction is no longer linear.
proc extraction_extra {type segments} {
    switch -- $type {
        res_xhigh_po_0p35 { return [expr {1.07 + 0.13 * $segments}] }
        res_high_po_0p35 { return [expr {0.13 * $segments - 4.29}] }
    }
    error "no extraction correction for $type"
}

# Generator parameters of one entry of the parameter file. A resistor's
# segments are corrected by the extraction's extra length and stay on a 10 nm
# grid, which the generator keeps.
proc generator_parameters {entry {guard 1}} {
    set width [dict get $entry width]
    set length [dict get $entry length]
    set fingers [dict get $entry fingers]
    set type [dict get $entry type]
    switch -- $type {
        res_xhigh_po_0p35 -
        res_high_po_0p35 {
            if {$fingers % 2} {
                error "a resistor needs an even count of segments, not $fingers"
            }
            set extra [extraction_extra $type $fingers]
            set segment [expr {round(100.0 * ($length - $extra) / $fingers) / 100.0}]
            if {$type eq "res_high_po_0p35" && $segment < 3.0} {
                error "$type of $length um in $fingers segments has segments under 3 um"
            }
            return [list l [format %.2f $segment] nx $fingers snake 1 guard $guard]
        }
        cap_mim_m3_1 {
            return [list w $width l $length]
        }
        default {
            return [list w [layout::snap [expr {double($width) / $fingers}]] l $length nf $fingers guard $guard]
        }
    }
}

# Inputs
set instances [params::netlist [file join $root design fcicon.spice] fcicon]
set sizes [params::read [file join $root design fcicon_params.tcl]]
params::check $instances $sizes

# Dummies at the row ends, all terminals on their rail.
foreach {name base rail} {
    DNM_left Mn2 vss  DNM_right Mn2 vss
    DN1_left Mn1 vss  DN1_right Mn1 vss
    DP1_left Mp1 vdd  DP1_right Mp1 vdd
    DPM_left Mp2 vdd  DPM_right Mp2 vdd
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

# Common-centroid order of a mirror row: the units of first and second
# alternate from the outside in, the middle units sit at the centre, and the
# right half mirrors the left. An odd unit left over joins the middle.
proc common_centroid {first second middle} {
    set left {}
    set right {}
    set centre $middle
    foreach group [list $first $second] {
        if {[llength $group] % 2} {
            set centre [linsert $centre [expr {[llength $centre] / 2}] [lindex $group end]]
        }
    }
    set half_first [expr {[llength $first] / 2}]
    set half_second [expr {[llength $second] / 2}]
    for {set index 0} {$index < max($half_first, $half_second)} {incr index} {
        if {$index < $half_first} {
            lappend left [lindex $first $index]
            set right [linsert $right 0 [lindex $first [expr {$half_first + $index}]]]
        }
        if {$index < $half_second} {
            lappend left [lindex $second $index]
            set right [linsert $right 0 [lindex $second [expr {$half_second + $index}]]]
        }
    }
    return [concat $left $centre $right]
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

# Floor plan, bottom to top. Each MOS row shares one tap ring, and the
# input pair with its replica sits inside a p+ guard ring of its own. The
# mirrors are common-centroid about their branch b units, with a dummy at
# each end. The source resistors are not listed: each one goes into the band
# under the unit whose source it feeds.
set plan {
    nbias   up   {Mr1 Ms2 Ms3 Md Rd Rr Ra Rb Rs1 Rs2 Cf1 Cnc Mr2}
    nmirror up   {DNM_left {centroid Mn3 Mn2 Mn4} DNM_right Mnc Mln}
    n1      up   {DN1_left Mn1 DN1_right Mb2 Mb3 Mb6 Mb7 Mb12 Mb14 Mb18}
    input   up   {Mf Mrn Mni Mpi Mrp}
    p1      up   {DP1_left Mp1 DP1_right}
    pmirror up   {DPM_left {centroid Mp3 Mp2 Mp4} DPM_right Mpc Mlp Mb9 Mb17}
    pbias   up   {Mb4 Mb5 Mb8 Mb16 Mr3 Mr4 Mb1 Cr Cf2 Cpc Ms1a Ms1b}
    passive down {Rf1 Rf2 Rf3 Rf4 Cf3 Cf4}
}
set floorplan {}
foreach {row direction entries} $plan {
    lappend floorplan $row $direction [expand $entries]
}
set nmos_rows {nbias nmirror n1}
set pmos_rows {p1 pmirror pbias}

# Source resistors. A net that joins only a MOS unit's source and one end of
# a resistor left out of the rows, whose other end is a rail, is drawn
# locally in the band under the unit.
set placed_names {}
foreach {row direction names} $floorplan {
    lappend placed_names {*}$names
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
            end $resistor_terminal net $net]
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

# Gap between neighbours: room for the gate via between MOS devices of a
# shared ring, and more between wells of other nets, between thick and thin
# oxide and beside a MIM capacitor, whose plate keeps 1.2 um from the pin
# stacks on metal 3 at its left.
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

# Height from the band's resistors to the bottom of the MOS units: under an
# NMOS row the two share the tap ring, and under a PMOS row the n-well and
# its ring lie in between.
set band_clearance [dict create n 0.6 p 2.0]

# Devices that keep their own tap ring: the PMOS devices of the input row,
# whose wells sit on in and mid, and the resistors of the rows.
proc own_ring {row instance} {
    if {[is_resistor $instance]} { return 1 }
    return [expr {$row eq "input" && [is_pmos $instance]}]
}

# Nets of each row that leave it up or down. Local source nets stay in the
# band.
set row_nets [dict create]
foreach {row direction names} $floorplan {
    set nets {}
    foreach name $names {
        lappend nets {*}[instance_nets [dict get $instances $name]]
    }
    if {$row in [list input {*}$nmos_rows]} {
        lappend nets vss
    }
    if {$row in $pmos_rows} {
        lappend nets vdd
    }
    set nets [lsort -unique $nets]
    foreach net $local_nets {
        set nets [lsearch -all -inline -not -exact $nets $net]
    }
    dict set row_nets $row $nets
}

# Channel above each row but the last, holding the nets that the rows on
# either side bring to it.
set rows [dict keys $row_nets]
set channel_nets [dict create]
for {set index 0} {$index < [llength $rows] - 1} {incr index} {
    set below [lindex $rows $index]
    set above [lindex $rows [expr {$index + 1}]]
    set nets {}
    if {[lindex $floorplan [expr {3 * $index + 1}]] eq "up"} {
        lappend nets {*}[dict get $row_nets $below]
    }
    if {[lindex $floorplan [expr {3 * ($index + 1) + 1}]] eq "down"} {
        lappend nets {*}[dict get $row_nets $above]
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

# Drawing
layout::start fcicon [file join $root build layout fcicon]
set layout::ports {in outa outb vdd vss}
set ring_margin 1.5
set y 0
foreach {row direction names} $floorplan {
    set layout::direction $direction
    set kind [expr {$row in $nmos_rows ? "n" : ($row in $pmos_rows ? "p" : "")}]
    if {$row eq "input"} {
        set y [expr {$y + $ring_margin}]
    } elseif {$kind ne ""} {
        set y [expr {$y + 1.0}]
    }
    if {$row eq "passive"} {
        set y [expr {$y + 0.6}]
    }

    # band of source resistors under the units
    set band 0
    foreach name $names {
        if {[dict exists $source_resistor $name]} {
            lassign [footprint [dict get $source_resistor $name name] 0] width height
            set band [expr {max($band, $height)}]
        }
    }
    if {$band > 0} {
        set unit_y [expr {$y + $band + [dict get $band_clearance $kind]}]
    } else {
        set unit_y $y
    }

    # Columns left to right, each a device with its resistor centred under
    # it. Units and dummies stand on the band; in an NMOS row the other
    # devices stand on the ring's floor beside it.
    set x 0
    set previous ""
    set previous_resistor 0
    set devices {}
    set band_devices {}
    foreach name $names {
        set instance [dict get $instances $name]
        set entry [entry_of $name]
        set guard [own_ring $row $instance]
        lassign [footprint $name $guard] width
        set column $width
        set resistor ""
        if {[dict exists $source_resistor $name]} {
            set resistor [dict get $source_resistor $name]
            lassign [footprint [dict get $resistor name] 0] resistor_width
            set column [expr {max($column, $resistor_width)}]
        }
        set spacing [gap $previous $instance]
        if {$resistor ne "" && $previous_resistor} {
            set spacing [expr {max($spacing, $band_gap)}]
        }
        set x [expr {$x + $spacing}]
        set standing [expr {$resistor ne "" || [dict exists $instance base] || $kind ne "n" ? $unit_y : $y}]
        set device [layout::place $name [dict get $entry type] [generator_parameters $entry $guard] \
            [layout::snap [expr {$x + ($column - $width) / 2.0}]] $standing]
        dict set device guard $guard
        dict set device instance $instance
        if {$resistor ne ""} {
            set resistor_entry [entry_of [dict get $resistor name]]
            set placed [layout::place [dict get $resistor name] [dict get $resistor_entry type] \
                [generator_parameters $resistor_entry 0] \
                [layout::snap [expr {$x + ($column - $resistor_width) / 2.0}]] $y]
            dict set device resistor [dict merge $resistor [dict create device $placed]]
            lappend band_devices $placed
        }
        lappend devices $device
        set x [expr {$x + $column}]
        set previous $instance
        set previous_resistor [expr {$resistor ne ""}]
    }

    # tap ring of the row, around the band too where both are NMOS
    if {$kind eq "p"} {
        set extent [layout::row $row $devices]
        layout::row ${row}_band $band_devices
    } else {
        set extent [layout::row $row [concat $devices $band_devices]]
    }
    lassign $extent x1 y1 x2 y2
    set ring_bottom [expr {$y1 - 0.6}]
    set top $y2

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
                    set bar [expr {[lindex [dict get $device box] 1] - 0.3}]
                    layout::source_link $sources [dict get $resistor device] \
                        [dict get $resistor end] [dict get $resistor net] \
                        [layout::snap $bar] [layout::snap $ring_bottom]
                }
            }
        }
    }

    # guard ring of the input pair and its replica, or the row's tap ring
    if {$row eq "input"} {
        set x1 [expr {$x1 - $ring_margin}]
        set y1 [expr {$y1 - $ring_margin + 0.3}]
        set x2 [expr {$x2 + $ring_margin}]
        set y2 [expr {$y2 + $ring_margin - 0.3}]
        layout::guard_ring ptap $x1 $y1 $x2 $y2
        layout::pin vss $x1 $y2
        set top $y2
    } elseif {$kind ne ""} {
        set x1 [expr {$x1 - 1.0}]
        set x2 [expr {$x2 + 0.6}]
        set y2 [expr {$y2 + 0.6}]
        if {$kind eq "p"} {
            layout::guard_ring ntap $x1 $ring_bottom $x2 $y2
            layout::pin vdd $x1 $y2
        } else {
            layout::guard_ring ptap $x1 $ring_bottom $x2 $y2
            layout::pin vss $x1 $y2
        }
        set top $y2
    }

    # channel above
    if {[dict exists $channel_nets $row]} {
        set y [layout::channel $row [expr {$top + 1.0}] [dict get $channel_nets $row]]
        set y [expr {$y + 1.0}]
    }
}

layout::route
set index 1
foreach net {in outa outb vdd vss} {
    layout::label_port $net $index
    incr index
}

# Output
select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds fcicon.gds]
