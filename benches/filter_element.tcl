# A MOS pseudo-resistor in place of the gate filter resistors Rf1 and Rf2,
# held to the DC check of R25 on a copy of the core. Only make study-filter
# runs it.
#
# Junctions on the filtered nodes. The kit's MOS subckts default ad, as, pd
# and ps to 0, and the netlist gives only W, L and nf. Printed at ss_hot
# with gmin at 1e-15, BSIM4's ibs and ibd then held only the junction along
# the gate edge, about 10 fA a junction, with no bottom or outer sidewall.
# The copy therefore gives the element and the preset switches Mw1 and Mw2
# the diffusion areas and perimeters that the kit's schematic symbols
# compute, which raised the same junctions to about 80 fA for each pfet and
# 0.5 pA for the n+ diffusions of Mw2. BSIM4 also puts gmin across every
# junction, about 0.6 pA at the default 1e-12, which is more than most of
# these junctions leak at any corner. That is why the two gmin runs must
# agree.

set filter_element_folder [file dirname [file normalize [info script]]]
source [file join $filter_element_folder resistor_noise.tcl]
source [file join [file dirname $filter_element_folder] sizer reference.tcl]

namespace eval filter_element {
    variable root [file dirname $::filter_element_folder]

    # the element of R25, two diode-connected devices in series
    variable device sky130_fd_pr__pfet_01v8_lvt
    variable width 1
    variable length 2
    variable well vdd

    # the resistors that it replaces, and the preset switches that share their nodes
    variable filters {XRf1 XRf2}
    variable switches {XMw1 XMw2}

    # the kit's diffusion beyond each gate edge, in um, as its symbols count it
    variable diffusion 0.29

    # the cells, the bench and the corners
    variable core design/fcicon.spice
    variable core_path xch.xcore
    variable channel design/channel.spice
    variable bench benches/op.sp
    variable limits signoff/channel.limits.toml
    variable bench_params design/channel_params.spice
    variable folder build/filter_element

    # the two runs of each corner
    variable gmins {1e-12 1e-15}

    # Mn1 and Mp1 against their diode legs, in percent
    variable limit_pct 1

    # A tenth of the limit. Two gmin runs further apart than this are
    # decided by gmin, not by the element.
    variable agreement_pct 0.1

    # figures of the op bench that the study reads
    variable figures {mn1_of_diode_pct mp1_of_diode_pct n1_gate_drop_mv p1_gate_drop_mv}

    # signoff's start-up lines for sky130, which the runs must share because
    # ngbehavior=hsa changes how ngspice bins the kit's models
    variable startup {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
}

# Diffusion of a device
proc filter_element::diffusion_params {width fingers} {
    variable diffusion
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    return [list ad [format %.6g [expr {$drains * $finger * $diffusion}]] \
        as [format %.6g [expr {$sources * $finger * $diffusion}]] \
        pd [format %.6g [expr {2 * $drains * ($finger + $diffusion)}]] \
        ps [format %.6g [expr {2 * $sources * ($finger + $diffusion)}]]]
}

# Parameters of an instance's words after its subckt, as a dict with
# lower-case keys. A word that is no 'key=number' is an error.
proc filter_element::parameters {words problem} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(.*)$} $word -> key value] || ![reading::finite $value]} {
            error "$problem: '$word' is no parameter of a plain number"
        }
        set key [string tolower $key]
        if {[dict exists $result $key]} {
            error "$problem: $key is given twice"
        }
        dict set result $key $value
    }
    return $result
}

# Instance lines of a netlist by lower-case name, each a dict of first and
# last (list indexes of its physical lines), number (its first line, from
# 1), words, cell (the words of its subckt's line) and twice (set when the
# name is taken again).
proc filter_element::instances {text} {
    set result [dict create]
    set cells {}
    foreach logical [resistor_noise::logical_lines $text] {
        lassign $logical number first last line
        set words [resistor_noise::words $line]
        set head [string tolower [lindex $words 0]]
        switch -- $head {
            .subckt { lappend cells [lrange $words 1 end]; continue }
            .ends { set cells [lrange $cells 0 end-1]; continue }
        }
        if {[string index $head 0] ne "x"} {
            continue
        }
        if {[dict exists $result $head]} {
            dict set result $head twice 1
            continue
        }
        dict set result $head [dict create first $first last $last number $number words $words \
            cell [lindex $cells end] twice 0]
    }
    return $result
}

# One instance to rewrite
proc filter_element::instance {found name where} {
    set key [string tolower $name]
    if {![dict exists $found $key]} {
        error "$where: no instance $name"
    }
    if {[dict get $found $key twice]} {
        error "$where: two instances are named $name"
    }
    return [dict get $found $key]
}

# The replacement of one filter resistor: its two nets, read from its line,
# joined by two diode-connected devices whose gates and drains meet in a
# middle node.
proc filter_element::element_lines {name entry used where} {
    variable device
    variable width
    variable length
    variable well
    set words [dict get $entry words]
    set problem "$where:[dict get $entry number]: cannot read $name '[join $words]'"
    set at [resistor_noise::subckt_index $words]
    set subckt [string tolower [lindex $words $at]]
    if {![string match sky130_fd_pr__res_xhigh_po* $subckt]} {
        error "$problem: '[lindex $words $at]' is no res_xhigh_po"
    }
    set nodes [lrange $words 1 $at-1]
    if {[llength $nodes] != 3} {
        error "$problem: [llength $nodes] nodes where r0, r1 and sub are expected"
    }
    set params [parameters [lrange $words $at+1 end] $problem]
    if {![dict exists $params l]} {
        error "$problem: no l="
    }
    set ports [lrange [dict get $entry cell] 1 end]
    if {[lsearch -exact -nocase $ports $well] < 0} {
        error "$where: the subckt of $name has no port $well for the wells"
    }

    # new names
    set middle [string tolower [string range $name 1 end]]_mid
    set halves [list ${name}_a ${name}_b]
    foreach word [list $middle {*}[string tolower $halves]] {
        if {$word in $used} {
            error "$where: the element's name $word is already a name of the netlist"
        }
    }

    # the element
    set sizes "W=$width L=$length nf=1"
    foreach {key value} [diffusion_params $width 1] {
        append sizes " $key=$value"
    }
    lassign $nodes one two
    return [list "* [string range $name 1 end] as two diode-connected [regsub {^sky130_fd_pr__} $device {}] in series, written by benches/filter_element.tcl" \
        "[lindex $halves 0] $middle $middle $one $well $device $sizes" \
        "[lindex $halves 1] $middle $middle $two $well $device $sizes"]
}

# A preset switch's line with the diffusion of its source and drain.
# Parameters that the line gives already are kept.
proc filter_element::switch_line {name entry where} {
    set words [dict get $entry words]
    set problem "$where:[dict get $entry number]: cannot read $name '[join $words]'"
    set at [resistor_noise::subckt_index $words]
    if {![regexp {^sky130_fd_pr__[np]fet_} [string tolower [lindex $words $at]]]} {
        error "$problem: '[lindex $words $at]' is no MOS of the kit"
    }
    if {$at != 5} {
        error "$problem: [expr {$at - 1}] nodes where d, g, s and b are expected"
    }
    set params [dict merge {nf 1} [parameters [lrange $words $at+1 end] $problem]]
    if {![dict exists $params w]} {
        error "$problem: no w="
    }
    set line [join $words]
    foreach {key value} [diffusion_params [dict get $params w] [dict get $params nf]] {
        if {![dict exists $params $key]} {
            append line " $key=$value"
        }
    }
    return $line
}

# Core netlist with the element
proc filter_element::rewrite {text {where netlist}} {
    variable filters
    variable switches
    set found [instances $text]
    set used [lmap word [regexp -all -inline {[^\s=]+} [string tolower $text]] {string trimright $word ")"}]

    # lines to replace, by the index of their first physical line
    set replaced [dict create]
    foreach name $filters {
        set entry [instance $found $name $where]
        dict set replaced [dict get $entry first] [list [dict get $entry last] [element_lines $name $entry $used $where]]
    }
    foreach name $switches {
        set entry [instance $found $name $where]
        dict set replaced [dict get $entry first] [list [dict get $entry last] [list [switch_line $name $entry $where]]]
    }

    # the new text
    set result {}
    set skip -1
    set index 0
    foreach line [split $text \n] {
        if {[dict exists $replaced $index]} {
            lassign [dict get $replaced $index] skip lines
            lappend result {*}$lines
        } elseif {$index > $skip} {
            lappend result $line
        }
        incr index
    }
    return [join $result \n]
}

# Junctions of the element and the switches in a rewritten netlist, each
# {figure device subckt terminal net line}. Line is the filtered gate line
# that the junction's net belongs to (the element's middle node or its far
# end), or empty for a junction on the diode node that drives the line.
proc filter_element::junctions_of {text {where netlist}} {
    variable filters
    variable switches
    set found [instances $text]
    set devices {}
    set lines [dict create]
    foreach name $filters {
        foreach half {a b} {
            lappend devices [list ${name}_$half [dict get [instance $found ${name}_$half $where] words]]
        }
        set words [dict get [instance $found ${name}_b $where] words]
        set far [string tolower [lindex $words 3]]
        dict set lines $far $far
        dict set lines [string tolower [lindex $words 1]] $far
    }
    foreach name $switches {
        lappend devices [list $name [dict get [instance $found $name $where] words]]
    }
    set result {}
    foreach pair $devices {
        lassign $pair name words
        set name [string tolower $name]
        set kind [string tolower [lindex $words [resistor_noise::subckt_index $words]]]
        foreach terminal {d s} net [list [lindex $words 1] [lindex $words 3]] {
            set net [string tolower $net]
            set line [expr {[dict exists $lines $net] ? [dict get $lines $net] : ""}]
            lappend result [list junction_[string range $name 1 end]_${terminal}_fa $name $kind $terminal $net $line]
        }
    }
    return $result
}

# Junction current prints
proc filter_element::junction_lines {junctions} {
    variable core_path
    set lines [list "* junctions of the element and the switches, written by benches/filter_element.tcl"]
    foreach junction $junctions {
        lassign $junction figure name kind terminal
        lappend lines "let $figure = 1e15*@m.$core_path.$name.m$kind\[ib$terminal\]" \
            "echo \"$figure = \$&$figure\""
    }
    return $lines
}

# Op bench with the junction prints
proc filter_element::bench_lines {extra} {
    variable root
    variable bench
    set path [file join $root $bench]
    return [reading::before_endc [reading::deck_body $path "the op bench"] $extra $path]
}

# The probe units' parameters that the op bench takes from the writer's
# parameter file. ngspice would stop on the first one missing with a line
# that names no file, so the study names them all first.
proc filter_element::check_params {} {
    variable root
    variable bench
    variable bench_params
    set wanted [lsort -unique [regexp -all -inline {unit_\w+} [reading::text [file join $root $bench] "the op bench"]]]
    set given {}
    foreach line [split [reading::text [file join $root $bench_params] "the benches' parameters"] \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            lappend given {*}[regexp -all -inline {[A-Za-z_]\w*(?=\s*=)} $rest]
        }
    }
    set missing [lmap name $wanted {expr {$name in $given ? [continue] : $name}}]
    if {$missing ne ""} {
        error "$bench_params gives no [join $missing {, }], which the op bench's probe units need\
            (sizer/write.tcl writes them)"
    }
}

# Deck of one corner and gmin
proc filter_element::deck {name corner gmin cells body} {
    set lines [list "Channel operating point with a pseudo-resistor filter at $name, gmin $gmin, written by benches/filter_element.tcl" \
        [reference::models [dict get $corner process] [dict get $corner res] [dict get $corner cap]] \
        ".option gmin=$gmin" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
    dict for {key value} [dict get $corner conditions] {
        lappend lines ".param $key=$value"
    }
    foreach path $cells {
        lappend lines ".include $path"
    }
    return [join [concat $lines $body] \n]\n
}

# One run in its own folder
proc filter_element::run {folder deck names} {
    variable startup
    file mkdir $folder
    set output [open [file join $folder run.sp] w]
    puts -nonewline $output $deck
    close $output
    set output [open [file join $folder .spiceinit] w]
    puts $output [join $startup \n]
    close $output
    if {[catch {exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder ($message); see [file join $folder run.log]"
    }
    set log [file join $folder run.log]
    resistor_noise::check_log $log
    set printed [predicted::figures $log]
    set result [dict create]
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "$log: no line '$name = number'"
        }
        dict set result $name [reading::number [dict get $printed $name] "$log, $name"]
    }
    return $result
}

# Cells with the element
proc filter_element::cells {out} {
    variable root
    variable core
    variable channel
    file mkdir $out
    set written {}
    foreach path [list $core $channel] {
        set source [file join $root $path]
        set text [reading::text $source "the cell"]
        if {$path eq $core} {
            set text [rewrite $text $source]
        }
        set target [file join $out [file tail $path]]
        set output [open $target w]
        puts -nonewline $output $text
        close $output
        lappend written $target
    }
    return $written
}

# Every corner at both gmin values
proc filter_element::study {} {
    variable root
    variable folder
    variable limits
    variable gmins
    variable limit_pct
    variable agreement_pct
    variable figures
    check_params
    set out [file join $root $folder]
    file delete -force $out
    set cells [cells [file join $out cells]]
    set core [lindex $cells 0]
    set junctions [junctions_of [reading::text $core "the rewritten core"] $core]
    set body [bench_lines [junction_lines $junctions]]
    set corners [spec::corners [file join $root $limits]]

    # runs
    set results [dict create]
    dict for {name corner} $corners {
        foreach gmin $gmins {
            set deck [deck $name $corner $gmin $cells $body]
            dict set results $name $gmin [run [file join $out ${name}_gmin$gmin] $deck \
                [concat $figures [lmap junction $junctions {lindex $junction 0}]]]
        }
    }

    # table
    set gate_lines [lsort -unique [lmap junction $junctions {lindex $junction 5}]]
    set gate_lines [lsearch -all -inline -not -exact $gate_lines ""]
    set lines [list "Mn1 and Mp1 against their diode legs with the pseudo-resistor filter, and the junction\
        current on each filtered line" \
        [format "%-8s %-6s %10s %10s %12s %12s %s" corner gmin Mn1_% Mp1_% n1_drop_mV p1_drop_mV \
            [join [lmap line $gate_lines {format %14s ${line}_fA}] " "]]]
    set misses {}
    set beyond {}
    set apart {}
    dict for {name corner} $corners {
        foreach gmin $gmins {
            set row [dict get $results $name $gmin]
            lappend lines [format "%-8s %-6s %10.4g %10.4g %12.4g %12.4g %s" $name $gmin \
                [dict get $row mn1_of_diode_pct] [dict get $row mp1_of_diode_pct] \
                [dict get $row n1_gate_drop_mv] [dict get $row p1_gate_drop_mv] \
                [join [lmap line $gate_lines {format %14.4g [leakage $row $junctions $line]}] " "]]
            foreach {figure label} {mn1_of_diode_pct Mn1 mp1_of_diode_pct Mp1} {
                set value [dict get $row $figure]
                if {abs($value) > $limit_pct} {
                    lappend misses [format "%s: %s %+.3g %% at gmin %s" $name $label $value $gmin]
                    lappend beyond $name
                }
            }
        }
        foreach {figure label} {mn1_of_diode_pct Mn1 mp1_of_diode_pct Mp1} {
            set values [lmap gmin $gmins {dict get $results $name $gmin $figure}]
            set spread [expr {abs([lindex $values 0] - [lindex $values 1])}]
            if {$spread > $agreement_pct} {
                lappend misses [format "%s: %s moves by %.3g %% between gmin %s and %s" $name $label $spread {*}$gmins]
                lappend apart $name
            }
        }
    }

    # verdict
    set accepted [expr {[llength $misses] == 0}]
    set count [dict size $corners]
    if {$accepted} {
        lappend lines "filter element accepted: both lines within $limit_pct % at all $count corners,\
            the gmin runs agreeing within $agreement_pct %"
    } else {
        lappend lines {*}$misses
        set beyond [dict keys [dict create {*}[concat {*}[lmap name $beyond {list $name 1}]]]]
        set apart [dict keys [dict create {*}[concat {*}[lmap name $apart {list $name 1}]]]]
        lappend lines "filter element refused: a line beyond $limit_pct % at [llength $beyond] of $count corners\
            ([join $beyond {, }]) and the gmin runs more than $agreement_pct % apart at [llength $apart]\
            ([join $apart {, }])"
    }
    return [list $lines $accepted]
}

# Junction current on one filtered line, in fA. The figures are added as
# magnitudes, since ibs and ibd keep each device's own sign.
proc filter_element::leakage {figures junctions line} {
    set sum 0.0
    foreach junction $junctions {
        if {[lindex $junction 5] eq $line} {
            set sum [expr {$sum + abs([dict get $figures [lindex $junction 0]])}]
        }
    }
    return $sum
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/filter_element.tcl"
        exit 2
    }
    if {[catch {filter_element::study} result]} {
        puts stderr "filter_element: $result"
        exit 1
    }
    puts [join [lindex $result 0] \n]
}
