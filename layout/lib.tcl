# Layout procedures shared by every cell of the project, run inside Magic.
# Coordinates are in um on the 5 nm grid.

# The state of the cell being drawn is set up by layout::start.
namespace eval layout {

    # wire widths and pitches
    variable stub_width 0.16
    variable track_width 0.34
    variable track_pitch 0.65
    variable spine_width 0.34
    variable spine_pitch 0.65

    # Centre-to-centre length below which a track is lengthened, so that a
    # track of one pin beside its spine keeps the metal 3 minimum area.
    variable track_minimum 0.45
}

# Grid and box

proc layout::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc layout::setbox {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values "[snap $value]um"
    }
    box values {*}$values
}

proc layout::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Cell set-up

proc layout::start {cell scratch_folder} {
    variable top $cell
    variable scratch $scratch_folder
    variable views {}
    variable pins {}
    variable rows {}
    variable channels {}
    variable spines {}
    variable spine_spans {}
    variable right 0
    variable direction up
    variable ports {}
    variable keep_out {}
    file mkdir $scratch
    load $cell -force
    box values 0 0 0 0
}

# Device views

# The generator's own .mag text is read back to find its pins, because Magic
# offers no query for the shapes inside a subcell.
proc layout::read_view {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layers {}
    set layer ""
    set fixed {}
    set unit 0.01
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set rectangle [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
            dict lappend layers $layer $rectangle
            if {$layer ne "checkpaint"} {
                set x1 [expr {min($x1, [lindex $rectangle 0])}]; set y1 [expr {min($y1, [lindex $rectangle 1])}]
                set x2 [expr {max($x2, [lindex $rectangle 2])}]; set y2 [expr {max($y2, [lindex $rectangle 3])}]
            }
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set fixed [list $a $b $c $d]
        }
    }
    if {$x1 > $x2} {
        error "device view $path holds no shapes"
    }
    set paint [list $x1 $y1 $x2 $y2]
    if {$fixed eq ""} {
        set fixed $paint
    } else {
        set fixed [lmap value $fixed {expr {$value * $unit}}]
    }
    return [dict create layers $layers fixed $fixed paint $paint]
}

# Kit device at the box
# Magic names a generated cell by a short hash of its parameters, and a set
# whose hash collides would silently redraw the other cell. Such a set gets
# one more decimal on its width until the name is free or holds the same set.
proc layout::generate {instance type parameters} {
    set defaults [sky130::sky130_fd_pr__${type}_defaults]
    foreach {name value} $parameters {
        dict set defaults $name $value
    }
    for {set attempt 0} {$attempt < 6} {incr attempt} {
        set checked [sky130::sky130_fd_pr__${type}_check $defaults]
        set cell sky130_fd_pr__${type}_[magic::get_gencell_hash $checked]
        if {[cellname list exists $cell] == 0 ||
            [cellname list property $cell parameters] eq $checked} {
            magic::gencell sky130::sky130_fd_pr__$type $instance {*}$defaults
            set made [instance list celldef $instance]
            if {$made ne $cell} {
                error "the generator made $made for $instance, not $cell"
            }
            return $cell
        }
        foreach key {w l} {
            if {[dict exists $defaults $key]} {
                dict set defaults $key [format %.[expr {4 + $attempt}]f [dict get $defaults $key]]
                break
            }
        }
    }
    error "no free cell name for $type $parameters"
}

# The shapes of a generated cell for each distinct parameter set, read once.
# Each placement generates its own cell again, because a cell that Magic has
# written elsewhere can no longer be placed with getcell.
proc layout::view {type parameters} {
    variable views
    variable scratch
    variable top
    set key [list $type $parameters]
    if {[dict exists $views $key]} {
        return [dict get $views $key]
    }
    box values 0 0 0 0
    set scratch_instance scratch_[dict size $views]
    set cell [generate $scratch_instance $type $parameters]

    # written without loading it, which would change the edit cell
    cellname filepath $cell $scratch
    writeall force $cell
    select cell $scratch_instance
    delete
    set view [read_view [file join $scratch $cell.mag]]
    dict set view cell $cell
    dict set view type $type
    dict set views $key $view
    return $view
}

proc layout::shift {rectangles dx dy} {
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle a b c d
        lappend result [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $result
}

# Placement of a device, lower left corner of its fixed box at x y.
# Returns the placed device: its box, ring and pin shapes in top coordinates.
proc layout::place {instance type parameters x y} {
    set view [view $type $parameters]
    lassign [dict get $view fixed] fixed_left fixed_bottom fixed_right fixed_top
    setbox $x $y $x $y
    generate $instance $type $parameters

    # offset read back from the placed cell's box
    select cell $instance
    lassign [box values] a b
    select clear
    lassign [dict get $view paint] px1 py1
    set dx [snap [expr {$a * 0.005 - $px1}]]
    set dy [snap [expr {$b * 0.005 - $py1}]]
    set layers [dict get $view layers]
    set placed [dict create name $instance type $type \
        box [lindex [shift [list [dict get $view fixed]] $dx $dy] 0] \
        paint [lindex [shift [list [dict get $view paint]] $dx $dy] 0]]
    foreach layer {viali xpolycontact metal3 metal4 mimcapcontact via3} {
        if {[dict exists $layers $layer]} {
            dict set placed $layer [shift [dict get $layers $layer] $dx $dy]
        } else {
            dict set placed $layer {}
        }
    }
    return $placed
}

# Vias, each centred on a point, as layers with their half width and half
# height

proc layout::stack {x y shapes} {
    foreach {layer half_width half_height} $shapes {
        rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
            [expr {$x + $half_width}] [expr {$y + $half_height}]
    }
}

proc layout::mcon {x y} {
    stack $x $y {mcon 0.085 0.085 m1 0.115 0.145}
}

proc layout::via1 {x y} {
    stack $x $y {via1 0.13 0.13 m1 0.18 0.13 m2 0.13 0.18}
}

proc layout::via2 {x y} {
    stack $x $y {via2 0.14 0.14 m2 0.14 0.19 m3 0.21 0.17}
}

proc layout::via3 {x y} {
    stack $x $y {via3 0.16 0.16 m3 0.21 0.17 m4 0.17 0.17}
}

# Metal path, straight or with one bend at the corner x2 y1.
proc layout::path {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 != $y2} {
        rect $layer [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
    }
    if {$x1 != $x2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Guard ring

# A ring of tap on the centre line of the box x1 y1 x2 y2, kind ptap (p+ in
# the substrate) or ntap (n+ in an n-well), with local interconnect and metal
# 1 over its whole length.
proc layout::guard_ring {kind x1 y1 x2 y2} {
    switch -- $kind {
        ptap { set contact psc; set diffusion psd }
        ntap { set contact nsc; set diffusion nsd }
        default { error "guard ring of unknown kind '$kind'" }
    }
    foreach side [list \
        [list $x1 $y1 $x2 $y1 horizontal] [list $x1 $y2 $x2 $y2 horizontal] \
        [list $x1 $y1 $x1 $y2 vertical] [list $x2 $y1 $x2 $y2 vertical]] {
        lassign $side a b c d direction
        set ga [expr {$a - 0.085}]; set gb [expr {$b - 0.085}]
        set gc [expr {$c + 0.085}]; set gd [expr {$d + 0.085}]
        rect $diffusion $ga $gb $gc $gd
        rect li $ga $gb $gc $gd
        rect m1 [expr {$ga - 0.03}] [expr {$gb - 0.03}] [expr {$gc + 0.03}] [expr {$gd + 0.03}]
        if {$direction eq "horizontal"} {
            rect $contact [expr {$ga + 0.3}] $gb [expr {$gc - 0.3}] $gd
            rect mcon [expr {$ga + 0.3}] $gb [expr {$gc - 0.3}] $gd
        } else {
            # The side's metal contacts stop 0.19 um short of the corner
            # rows, or a cut at either end may come within 0.19 um of the
            # cross side's last cut (mcon.2).
            rect $contact $ga [expr {$gb + 0.3}] $gc [expr {$gd - 0.3}]
            rect mcon $ga [expr {$gb + 0.36}] $gc [expr {$gd - 0.36}]
        }
    }
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# Pins

# Pin of a net at a point
# Its stub goes up on metal 2 or down on metal 4, so that the stubs of the
# rows on either side of a channel never meet.
proc layout::pin {net x y {direction ""} {from m1}} {
    variable pins
    if {$direction eq ""} {
        set direction $layout::direction
    }
    set x [snap $x]
    set y [snap $y]
    if {$from eq "m1"} {
        via1 $x $y
        if {$direction eq "down"} {
            via2 $x $y
            via3 $x $y
            stack $x $y {m3 0.21 0.3}
        }
    }
    lappend pins [dict create net $net x $x y $y direction $direction]
}

# Contacts of a MOS device from its viali shapes and its box: the stripes of
# source and drain, the gate contacts above the middle and those below, each
# sorted from the left.
proc layout::mos_contacts {viali box} {
    lassign $box bx1 by1 bx2 by2
    set stripes {}
    set gates {}
    set lower {}
    set centre [expr {($by1 + $by2) / 2.0}]
    foreach rectangle $viali {
        lassign $rectangle a b c d
        if {($d - $b) > ($c - $a)} {
            lappend stripes $rectangle
        } elseif {$b > $centre} {
            lappend gates $rectangle
        } else {
            lappend lower $rectangle
        }
    }
    return [lmap group [list $stripes $gates $lower] {lsort -real -index 0 $group}]
}

# Place of a gate pin on the first gate contact, for a pin that leaves
# downwards, whose via stack must keep clear of the stripes' stacks. Empty
# where the fingers are too short for that.
proc layout::inner_gate {stripes gates} {
    lassign [lindex $gates 0] a b c d
    set x [expr {($a + $c) / 2.0}]
    foreach stripe $stripes {
        lassign $stripe a b c d
        if {abs($x - ($a + $c) / 2.0) < 0.75} {
            return ""
        }
    }
    return $x
}

# Whether a generated MOS device takes its gate pin inside, from its view.
proc layout::gate_inside {type parameters} {
    set view [view $type $parameters]
    set viali [expr {[dict exists $view layers viali] ? [dict get $view layers viali] : {}}]
    lassign [mos_contacts $viali [dict get $view fixed]] stripes gates
    return [expr {[llength $gates] && [inner_gate $stripes $gates] ne ""}]
}

# MOS device connections
# The stripes alternate from a source at the left. A local source gets no
# pins, and its stripes are returned for layout::source_link.
proc layout::connect_mos {device drain gate source body {local_source 0}} {
    lassign [dict get $device box] bx1 by1 bx2 by2
    lassign [mos_contacts [dict get $device viali] [dict get $device box]] stripes gates lower
    if {![llength $stripes] || ![llength $gates]} {
        error "device [dict get $device name] shows no source, drain or gate contact"
    }

    # lower gate contacts joined, which also gives them metal 1 area
    if {[llength $lower]} {
        set lower [lsort -real -index 0 $lower]
        set a [expr {[lindex $lower 0 0] - 0.03}]
        set c [expr {[lindex $lower end 2] + 0.03}]
        set middle [expr {($a + $c) / 2.0}]
        set a [expr {min($a, $middle - 0.225)}]
        set c [expr {max($c, $middle + 0.225)}]
        rect m1 $a [expr {[lindex $lower 0 1] - 0.03}] $c [expr {[lindex $lower 0 3] + 0.03}]
    }
    set index 0
    set sources {}
    foreach stripe $stripes {
        lassign $stripe a b c d
        set is_source [expr {$index % 2 == 0}]
        incr index
        if {$is_source} {
            lappend sources $stripe
            if {$local_source} continue
        }
        set net [expr {$is_source ? $source : $drain}]
        set x [expr {($a + $c) / 2.0}]
        set y [expr {$d - 0.2}]
        pin $net $x $y
    }

    # Gate strip to the left. A pin that leaves downwards carries a via stack
    # up to metal 4: it sits on the first gate contact where the fingers are
    # long enough, and further out to the left otherwise.
    set low [lindex $gates 0 1]
    set high [lindex $gates 0 3]
    set right [lindex $gates end 2]
    set x [expr {$bx1 - 0.45}]
    if {$layout::direction eq "down"} {
        set x [inner_gate $stripes $gates]
        if {$x eq ""} {
            set x [expr {$bx1 - 0.6}]
        }
    }
    set y [expr {($low + $high) / 2.0}]
    set left [expr {min($x - 0.18, [lindex $gates 0 0] - 0.03)}]
    rect m1 $left [expr {$low - 0.03}] [expr {$right - 0.03}] [expr {$high + 0.03}]
    foreach contact $gates {
        lassign $contact a b c d
        rect m1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
    }
    pin $gate $x $y

    # own tap ring, where the device has one
    if {$body ne ""} {
        mcon $bx2 $by2
        pin $body $bx2 $by2
    }
    return $sources
}

# Terminals of a placed poly resistor as points on metal 1, left end first.
proc layout::resistor_ends {device} {
    set ends [lsort -real -index 0 [dict get $device xpolycontact]]
    if {[llength $ends] != 2} {
        error "resistor [dict get $device name] shows [llength $ends] terminals, not 2"
    }
    set points {}
    foreach contact $ends {
        lassign $contact a b c d
        set x [expr {($a + $c) / 2.0}]
        set y [expr {($b + $d) / 2.0}]
        set covered 0
        foreach v [dict get $device viali] {
            lassign $v va vb vc vd
            if {$va < $x && $x < $vc && $vb < $y && $y < $vd} {
                set covered 1
            }
        }
        if {!$covered} {
            mcon $x $y
        }
        lappend points [list $x $y]
    }
    return $points
}

# Connections of a placed poly resistor, first and second terminal from the
# left, and its tap ring.
proc layout::connect_resistor {device first second body} {
    lassign [dict get $device box] bx1 by1 bx2 by2
    foreach point [resistor_ends $device] net [list $first $second] {
        pin $net {*}$point
    }
    mcon $bx2 $by2
    pin $body $bx2 $by2
}

# Source resistor wiring
# The source stripes and the resistor's source end meet on a metal 2 bar at
# height bar, which the channel stubs miss because they leave from the tops
# of the stripes.
proc layout::source_link {sources resistor source_end net bar rail} {
    variable stub_width
    set ends [resistor_ends $resistor]
    set xs {}
    foreach stripe $sources {
        lassign $stripe a b c d
        set x [snap [expr {($a + $c) / 2.0}]]
        set y [snap [expr {$b + 0.2}]]
        via1 $x $y
        path m2 $stub_width $x $y $x $bar
        lappend xs $x
    }
    lassign [lindex $ends $source_end] x y
    set x [snap $x]
    via1 $x [snap $y]
    path m2 $stub_width $x [snap $y] $x $bar
    lappend xs $x
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    path m2 $stub_width $low $bar $high $bar
    label_net $net metal2 [expr {($low + $high) / 2.0}] $bar

    lassign [lindex $ends [expr {1 - $source_end}]] x y
    path m1 0.23 [snap $x] [snap $y] [snap $x] $rail
}

# A plain label naming the net of the shape under the point, so that the
# extracted netlist keeps the net's name.
proc layout::label_net {net layer x y} {
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net FreeSans 0.1um 0 0 0 c $layer
}

# Connections of a placed MIM capacitor: both plates leave on metal 4 from
# the bottom edge, to the channel below.
proc layout::connect_mim {device top_plate bottom_plate} {
    set plate [lindex [dict get $device mimcapcontact] 0]
    lassign $plate a b c d
    pin $top_plate [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] down m4
    set strip [lindex [dict get $device via3] 0]
    lassign $strip a b c d
    pin $bottom_plate [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] down m4
}

# A box that no spine may cross, such as a MIM capacitor over a row.
proc layout::keep_clear {x1 y1 x2 y2} {
    variable keep_out
    lappend keep_out [list $x1 $y1 $x2 $y2]
}

# An n-well over a row of PMOS devices that share one body net.
proc layout::well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# Rows and channels

proc layout::row {name devices} {
    variable rows
    variable right
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach device $devices {
        lassign [dict get $device box] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set right [expr {max($right, $x2)}]
    dict set rows $name [list $x1 $y1 $x2 $y2]
    return [list $x1 $y1 $x2 $y2]
}

# Net tracks of one channel from its bottom edge; returns the channel's top.
proc layout::channel {name bottom nets} {
    variable channels
    variable track_pitch
    set y [expr {$bottom + 0.5}]
    set tracks {}
    foreach net [lsort -unique $nets] {
        dict set tracks $net [snap $y]
        set y [expr {$y + $track_pitch}]
    }
    dict set channels $name $tracks
    return [snap [expr {$y - $track_pitch + 0.5}]]
}

# Stubs, tracks and spines for every pin; pins of a channel are those whose
# stub meets it first in their direction.
proc layout::route {} {
    variable pins
    variable channels
    variable right
    variable stub_width
    variable track_width
    variable spine_width
    variable spine_pitch
    variable spines
    variable track_minimum

    # channel of each pin; the metal 4 stubs of the pins that leave
    # downwards are kept as {x low high} for the spines to avoid
    set extent {}
    set used {}
    set pin_xs {}
    set taken {}
    foreach p $pins {
        set net [dict get $p net]
        set best ""
        set distance 1e9
        dict for {name tracks} $channels {
            if {![dict exists $tracks $net]} continue
            set y [dict get $tracks $net]
            set d [expr {$y - [dict get $p y]}]
            if {[dict get $p direction] eq "down"} { set d [expr {-$d}] }
            if {$d > 0 && $d < $distance} {
                set distance $d
                set best $name
            }
        }
        if {$best eq ""} {
            error "pin of net $net at [dict get $p x] [dict get $p y] has no track [dict get $p direction] of it"
        }
        set ty [dict get $channels $best $net]
        set x [dict get $p x]
        if {[dict get $p direction] eq "up"} {
            path m2 $stub_width $x [dict get $p y] $x $ty
            via2 $x $ty
        } else {
            path m4 $spine_width $x [dict get $p y] $x $ty
            via3 $x $ty
            lappend taken [list $x $ty [dict get $p y]]
        }
        dict lappend extent [list $best $net] $x
        dict lappend pin_xs $net $x
        dict set used $net $best 1
    }

    # Spines of nets on several channels and of ports
    # A port's spine reaches 1 um below its lowest track for the label, so the
    # top channel needs no room above its tracks. Spines that find no free
    # place go into columns at the right edge.
    variable ports
    variable spine_spans
    set spans {}
    foreach net [lsort [dict keys $used]] {
        if {[dict size [dict get $used $net]] > 1 || $net in $ports} {
            set ys {}
            dict for {name tracks} $channels {
                if {[dict exists $used $net $name]} {
                    lappend ys [dict get $tracks $net]
                }
            }
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {$net in $ports} {
                set low [expr {$low - 1.0}]
            }
            lappend spans [list $net $low $high]
        }
    }
    set columns {}
    set spines {}
    set edge {}
    foreach span [lsort -real -decreasing -index 3 [lmap span $spans {
        lassign $span net low high
        list $net $low $high [expr {$high - $low}]
    }]] {
        lassign $span net low high
        set x [field_place $taken $low $high [dict get $pin_xs $net]]
        if {$x eq ""} {
            lappend edge $span
            continue
        }
        lappend taken [list $x $low $high]
        dict set spines $net $x
        dict set spine_spans $net [list $low $high]
    }
    foreach span [lsort -real -index 1 $edge] {
        lassign $span net low high
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column] > $low - 0.8} {
            incr column
        }
        if {$column == [llength $columns]} {
            lappend columns $high
        } else {
            lset columns $column $high
        }
        dict set spines $net [snap [expr {$right + 1.5 + $column * $spine_pitch}]]
        dict set spine_spans $net [list $low $high]
    }

    # tracks, then spines; each net but a port is labelled once on a track
    set labelled $ports
    dict for {key xs} $extent {
        lassign $key name net
        set ty [dict get $channels $name $net]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            set low [expr {min($low, $sx)}]
            set high [expr {max($high, $sx)}]
            via3 $sx $ty
        }
        if {$high - $low < $track_minimum} {
            set middle [expr {($low + $high) / 2.0}]
            set low [snap [expr {$middle - $track_minimum / 2.0}]]
            set high [snap [expr {$middle + $track_minimum / 2.0}]]
        }
        path m3 $track_width $low $ty $high $ty
        if {$net ni $labelled} {
            label_net $net metal3 [expr {($low + $high) / 2.0}] $ty
            lappend labelled $net
        }
    }
    dict for {net sx} $spines {
        lassign [dict get $spine_spans $net] low high
        path m4 $spine_width $sx $low $sx $high
    }
}

# Place of a spine from low to high on the spine pitch, nearest to the mean
# of its pins' places and clear of the metal 4 already taken; empty where
# the cell has none.
proc layout::field_place {taken low high xs} {
    variable spine_pitch
    variable right
    variable keep_out
    set clear [expr {$spine_pitch - 0.001}]
    set count [expr {int(floor(($right - 0.5) / $spine_pitch))}]
    set centre [expr {(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 - 0.5) / $spine_pitch}]
    set order {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend order [list $index [expr {abs($index - $centre)}]]
    }
    foreach candidate [lsort -real -index 1 $order] {
        set x [snap [expr {0.5 + [lindex $candidate 0] * $spine_pitch}]]
        set free 1
        foreach wire $taken {
            lassign $wire wx a b
            if {abs($wx - $x) < $clear &&
                min($a, $b) < $high + $clear && max($a, $b) > $low - $clear} {
                set free 0
                break
            }
        }
        foreach box $keep_out {
            lassign $box a b c d
            if {$x > $a - $clear && $x < $c + $clear && $high > $b - $clear && $low < $d + $clear} {
                set free 0
                break
            }
        }
        if {$free} {
            return $x
        }
    }
    return ""
}

# A port labelled on the lower end of its net's spine, clear of the vias,
# which would take the label from metal 4.
proc layout::label_port {net index} {
    variable spines
    variable spine_spans
    if {![dict exists $spines $net]} {
        error "port $net has no spine; name it in layout::ports before routing"
    }
    set x [dict get $spines $net]
    set y [expr {[lindex [dict get $spine_spans $net] 0] + 0.2}]
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net FreeSans 0.2um 0 0 0 c metal4
    select area label
    # Magic's port command fails without a message when called from inside
    # a namespace, so it runs at the global level.
    uplevel #0 [list port make $index]
    uplevel #0 [list port use signal]
}
