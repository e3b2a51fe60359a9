# FCICON core layout, drawn in Magic from the core's parameter file and its
# netlist. Run by `make layout`, which writes build/gds/fcicon.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
source [file join $root layout params.tcl]

# Generator parameters of one entry of the parameter file. The extracted
# length of a bent resistor exceeds the sum of its segments by 1.07 um plus
# 0.13 um a segment (read from Magic's extraction of the generator's
# resistors with 2 to 10 segments), so the segments are shortened by that
# much. Segment lengths stay on a 10 nm grid, which the generator keeps.
proc generator_parameters {entry {guard 1}} {
    set width [dict get $entry width]
    set length [dict get $entry length]
    set fingers [dict get $entry fingers]
    switch -- [dict get $entry type] {
        res_xhigh_po_0p35 {
            if {$fingers % 2} {
                error "a resistor needs an even count of segments, not $fingers"
            }
            set extra [expr {1.07 + 0.13 * $fingers}]
            set segment [expr {round(100.0 * ($length - $extra) / $fingers) / 100.0}]
            return [list l [format %.2f $segment] nx $fingers snake 1]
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

# Floor plan, bottom to top. Each MOS row shares one tap ring, and the
# input pair with its replica sits inside a p+ guard ring of its own. The
# mirrors are common-centroid about their single branch b unit, with a dummy
# at each end.
set floorplan {
    nbias  up   {XMr1 XMs2 XMs3 XMb2 XMb3 XMb6 XMb7 XMd XMb10 XMb12 XMb14_1 XMb14_2 XMb15 XCf1 XMr2}
    nmirror up  {DNM_left XMn3_1 XMn2_1 XMn3_2 XMn2_2 XMn4 XMn2_3 XMn3_3 XMn2_4 XMn3_4 DNM_right XMnc}
    n1     up   {DN1_left XMn1_1 XMn1_2 XMn1_3 XMn1_4 XMn1_5 XMn1_6 XMn1_7 XMn1_8 XMn1_9 XMn1_10 XMn1_11 XMn1_12 XMn1_13 XMn1_14 DN1_right}
    input  up   {XMf XMrn XMni XMpi XMrp}
    p1     up   {DP1_left XMp1_1 XMp1_2 XMp1_3 XMp1_4 XMp1_5 XMp1_6 XMp1_7 XMp1_8 XMp1_9 XMp1_10 XMp1_11 XMp1_12 XMp1_13 XMp1_14 DP1_right XCr}
    pmirror up  {DPM_left XMp3_1 XMp2_1 XMp3_2 XMp2_2 XMp4 XMp2_3 XMp3_3 XMp2_4 XMp3_4 DPM_right XMpc}
    pbias  up   {XMr3 XMr4 XMb1 XMb4 XMb5 XMb8 XMb9_1 XMb9_2 XMb11 XMb13 XMb16 XCf2 XMs1a XMs1b}
    res    down {XRr XRd XRa XRb XRs1 XRs2 XRf1 XRf2 XRf3 XRf4}
    mim    down {XCf3 XCf4}
}

# every instance placed once
set placed_names {}
foreach {row direction names} $floorplan {
    lappend placed_names {*}$names
}
foreach name [dict keys $instances] {
    if {[llength [lsearch -all -exact $placed_names $name]] != 1} {
        error "instance $name is not placed exactly once in the floor plan"
    }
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

# Gap between neighbours: room for the gate via between MOS devices of a
# shared ring, and more between wells of other nets, between thick and thin
# oxide and beside a MIM capacitor.
proc gap {left right} {
    if {$left eq ""} {
        return 0
    }
    if {[string match cap_mim* [dict get $left model]]} { return 4.0 }
    if {[is_native $left] || [is_native $right]} { return 2.0 }
    if {[is_pmos $left] != [is_pmos $right]} { return 2.0 }
    if {[is_pmos $left] && [lindex [instance_nets $left] 3] ne [lindex [instance_nets $right] 3]} {
        return 2.0
    }
    if {[string match res_* [dict get $left model]]} { return 1.0 }
    return 0.8
}

# Devices that keep their own tap ring: the PMOS devices of the input row,
# whose wells sit on in and mid, and the resistors.
proc own_ring {row instance} {
    if {[string match res_* [dict get $instance model]]} { return 1 }
    return [expr {$row eq "input" && [is_pmos $instance]}]
}

# Nets of each row that leave it up or down
set row_nets [dict create]
foreach {row direction names} $floorplan {
    set nets {}
    foreach name $names {
        lappend nets {*}[instance_nets [dict get $instances $name]]
    }
    if {$row in {input nbias nmirror n1}} {
        lappend nets vss
    }
    if {$row in {p1 pmirror pbias}} {
        lappend nets vdd
    }
    dict set row_nets $row [lsort -unique $nets]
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

# Drawing
layout::start fcicon [file join $root build layout fcicon]
set layout::ports {in outa outb vdd vss}
set ring_margin 1.5
set y 0
foreach {row direction names} $floorplan {
    set layout::direction $direction
    if {$row eq "input"} {
        set y [expr {$y + $ring_margin}]
    } elseif {$row in {nbias nmirror n1 p1 pmirror pbias}} {
        set y [expr {$y + 1.0}]
    }
    if {$row eq "mim"} {
        set y [expr {$y + 0.6}]
    }

    # devices left to right
    set x 0
    set previous ""
    set devices {}
    foreach name $names {
        set instance [dict get $instances $name]
        set base [expr {[dict exists $instance base] ? [dict get $instance base] : [params::base_name $name]}]
        set entry [dict get $sizes $base]
        set x [expr {$x + [gap $previous $instance]}]
        set guard [own_ring $row $instance]
        set device [layout::place $name [dict get $entry type] [generator_parameters $entry $guard] $x $y]
        dict set device guard $guard
        dict set device instance $instance
        lappend devices $device
        set x [lindex [dict get $device box] 2]
        set previous $instance
    }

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
                layout::connect_mos $device {*}$nets
            }
        }
    }
    set extent [layout::row $row $devices]
    set top [lindex $extent 3]

    # guard ring of the input pair and its replica, or the row's tap ring
    lassign $extent x1 y1 x2 y2
    if {$row eq "input"} {
        set x1 [expr {$x1 - $ring_margin}]
        set y1 [expr {$y1 - $ring_margin + 0.3}]
        set x2 [expr {$x2 + $ring_margin}]
        set y2 [expr {$y2 + $ring_margin - 0.3}]
        layout::guard_ring ptap $x1 $y1 $x2 $y2
        layout::pin vss $x1 $y2
        set top $y2
    } elseif {$row in {nbias nmirror n1 p1 pmirror pbias}} {
        set x1 [expr {$x1 - 1.0}]
        set y1 [expr {$y1 - 0.6}]
        set x2 [expr {$x2 + 0.6}]
        set y2 [expr {$y2 + 0.6}]
        if {$row in {p1 pmirror pbias}} {
            layout::guard_ring ntap $x1 $y1 $x2 $y2
            layout::pin vdd $x1 $y2
        } else {
            layout::guard_ring ptap $x1 $y1 $x2 $y2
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
