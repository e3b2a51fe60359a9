# The threshold-referenced reference of the FCICON core and the currents that
# it gives Mp1 and Mn1 at each locked corner, from the device tables and from
# the resistor as ngspice simulates it.
#
# ngspice leaves out the temperature coefficients of the resistor body, so the
# figures here are those of simulation. The silicon estimate applies the model
# card's coefficients on top of them.

source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval reference {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable kit sky130A

    # inputs
    variable limits $spec::limits
    variable parameters [file join $root design fcicon_params.tcl]
    variable notes [file join $root doc fcicon.rst]
    variable tables [file join $root build tables]
    variable folder [file join $root build sizing reference]

    # Mr1's drain sits at its own Vgs plus the Vgs of the native Mr2, about
    # 0.5 to 0.65 V. The native's Vgs drops below 0 V at ff_hot, off the
    # tables, so we hold Mr1's VDS at 0.8 V. At 0.6 V the current moves by 0.3 %.
    variable drain 0.8

    # volts across the resistor in its ngspice run
    variable probe 0.1

    # the plan's rounded silicon swing in percent, and the points a factor may stray from it
    variable swing {-40 17 85 -14}
    variable swing_points 1.5

    # one ngspice run in its folder, with the log beside the deck
    variable resistor_command {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1}

    # caches
    variable loaded [dict create]
    variable resistances [dict create]
    variable corner_files [dict create]
    variable coefficients {}
    variable sheets [dict create]
    variable solutions [dict create]
    variable biases [dict create]

    # corners of the project's own beside each limits file's, by name
    variable extra [dict create]
}

source [file join $reference::root tables lookup.tcl]
source [file join $reference::root layout params.tcl]

proc reference::kit_root {} {
    variable kit
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $root $kit]
}

proc reference::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read $what"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Locked and own corners
proc reference::corners {} {
    variable limits
    variable corner_files
    variable extra
    if {![dict exists $corner_files $limits]} {
        dict set corner_files $limits [spec::corners $limits]
    }
    set own [expr {[dict exists $extra $limits] ? [dict get $extra $limits] : {}}]
    return [dict merge [dict get $corner_files $limits] $own]
}

# A corner of the project's own: a corner of the limits file with some of
# its keys changed. The name may not be one of the limits file's.
proc reference::add_corner {name base changes} {
    variable limits
    variable corner_files
    variable extra
    corners
    set locked [dict get $corner_files $limits]
    if {[dict exists $locked $name]} {
        error "corner '$name' is the limits file's own and cannot be redefined"
    }
    if {![dict exists $locked $base]} {
        error "unknown corner '$base' in $limits (known: [dict keys $locked])"
    }
    set corner [dict get $locked $base]
    dict for {key value} $changes {
        if {$key ni {vdd temp res cap}} {
            error "corner '$name' changes '$key', and only vdd, temp, res and cap may change"
        }
        if {$key in {res cap} && $value ni $spec::resistor_corners} {
            error "corner '$name' has $key '$value' (known: $spec::resistor_corners)"
        }
        if {$key in {vdd temp} && ![string is double -strict $value]} {
            error "corner '$name' has $key '$value', no number"
        }
        dict set corner $key $value
    }
    dict set extra $limits $name $corner
    return $corner
}

proc reference::corner {name} {
    variable limits
    set corners [corners]
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' in $limits (known: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# Sizes of one device of the core's parameter file.
proc reference::device {name} {
    variable parameters
    set devices [params::read $parameters]
    if {![dict exists $devices $name]} {
        error "$parameters: no device $name"
    }
    return [dict get $devices $name]
}

proc reference::table {process device} {
    variable tables
    variable loaded
    variable kit
    set path [file join $tables $process $device.tsv]
    if {![dict exists $loaded $path]} {
        if {[catch {lookup::load $path $kit $process $device} result]} {
            error "$result (make tables writes the tables)"
        }
        dict set loaded $path $result
    }
    return [dict get $loaded $path]
}

# Tables of several processes, read side by side by child processes, for a
# run that needs them all. The resistor runs of the corners named go to
# ngspice meanwhile. Tables held already are not read again.
proc reference::preload {processes {names {}} {devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}}} {
    variable tables
    variable loaded
    variable kit
    set started [start_resistors $names]
    set requests {}
    foreach process $processes {
        foreach device $devices {
            set path [file join $tables $process $device.tsv]
            set request [list $path $kit $process $device]
            if {![dict exists $loaded $path] && $request ni $requests} {
                lappend requests $request
            }
        }
    }
    set failed [catch {lookup::load_many $requests} result]
    finish_resistors $started
    if {$failed} {
        error "$result (make tables writes the tables)"
    }
    foreach request $requests table $result {
        dict set loaded [lindex $request 0] $table
    }
    return [llength $requests]
}

# The tables take about 300 MB each, so they are dropped between processes.
# The loop's solutions and biases go with them, as they were worked out from
# the tables held by path.
proc reference::forget {} {
    variable loaded
    variable solutions
    variable biases
    set loaded [dict create]
    set solutions [dict create]
    set biases [dict create]
}

# Key of a cached solution or bias. It holds the values given, the text of
# the parameter file and of the core notes, and the settings that name the
# tables and the loop's drain voltage. A file that cannot be read gives no
# key, and the caller then works the result out afresh and meets the same
# error as without a cache.
proc reference::inputs {args} {
    variable parameters
    variable notes
    variable tables
    variable kit
    variable drain
    if {[catch {list [read_text $parameters "the parameter file"] [read_text $notes "the core notes"]} texts]} {
        return {}
    }
    return [list $args $texts $parameters $notes $tables $kit $drain]
}

# Schematic figures of one simple table of the core notes, row -> column -> value.
proc reference::simulated {title} {
    variable notes
    set lines [split [read_text $notes "the core notes"] \n]
    set index [lsearch -glob $lines ".. table:: $title*"]
    if {$index < 0} {
        error "$notes: no table '$title'"
    }

    # rules, header and rows
    set rules 0
    set header {}
    set body {}
    foreach line [lrange $lines $index+1 end] {
        if {[string trim $line] eq ""} {
            if {$rules == 3} {
                break
            }
            continue
        }
        if {![string is space [string index $line 0]]} {
            break
        }
        if {[regexp {^\s+=+(\s+=+)*\s*$} $line]} {
            if {$rules == 0} {
                set spans [regexp -all -inline -indices {=+} $line]
            }
            incr rules
        } elseif {$rules == 1 && $header eq ""} {
            set header $line
        } elseif {$rules == 2} {
            lappend body $line
        } else {
            error "$notes: cannot read '[string trim $line]' in table '$title'"
        }
    }
    if {$rules != 3} {
        error "$notes: table '$title' is not closed"
    }

    # cells by the columns of the first rule
    # Text in the gap between two columns would belong to neither.
    set rows {}
    foreach line [concat [list $header] $body] {
        set cells {}
        set gap_start 0
        foreach span $spans next [lrange $spans 1 end] {
            lassign $span first last
            if {$next eq ""} {
                set last [string length $line]
            }
            if {[string trim [string range $line $gap_start $first-1]] ne ""} {
                error "$notes: cannot read '[string trim $line]' in table '$title'"
            }
            lappend cells [string trim [string range $line $first $last]]
            set gap_start [expr {$last + 1}]
        }
        while {[llength $cells] > 1 && [lindex $cells end] eq ""} {
            set cells [lrange $cells 0 end-1]
        }
        lappend rows $cells
    }
    if {[llength $rows] < 2} {
        error "$notes: table '$title' has no rows"
    }

    # schematic value first, extracted second
    set columns [lrange [lindex $rows 0] 1 end]
    set result [dict create]
    foreach row [lrange $rows 1 end] {
        set name [lindex $row 0]
        if {[llength $row] != [llength $columns] + 1} {
            error "$notes: row $name of table '$title' has [expr {[llength $row] - 1}] values for\
                [llength $columns] columns"
        }
        foreach column $columns cell [lrange $row 1 end] {
            set value [string trim [lindex [split $cell /] 0]]
            if {![string is double -strict $value]} {
                error "$notes: $name at $column in table '$title' is '$cell', no number"
            }
            dict set result $name $column $value
        }
    }
    return $result
}

proc reference::figure {title row column} {
    variable notes
    set figures [simulated $title]
    if {![dict exists $figures $row $column]} {
        error "$notes: table '$title' gives no $row at $column"
    }
    return [dict get $figures $row $column]
}

# Model cards of a corner as signoff loads them. The kit pairs its passive
# corners with typical transistors only, so the passive files are swapped
# into the process's section.
proc reference::models {process res cap} {
    set folder [file join [kit_root] libs.tech combined]
    set library [file join $folder sky130.lib.spice]
    set lines [split [read_text $library "the kit's model library"] \n]
    set start [lsearch -regexp $lines "^\\.lib $process\\s*\$"]
    set end [lsearch -regexp $lines "^\\.endl $process\\s*\$"]
    if {$start < 0 || $end < $start} {
        error "$library: no section $process"
    }
    set cards {}
    foreach line [lrange $lines $start+1 $end-1] {
        set line [string trim $line]
        if {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> name]} {
            lappend cards ".include [file join $folder $name]"
        } elseif {[string match .param* $line]} {
            lappend cards $line
        } elseif {[string index $line 0] eq "."} {
            error "$library: section $process holds '$line', which this reader does not follow"
        }
    }
    set text [join $cards \n]
    if {$res ne "typ"} {
        if {[string first res_nom $text] < 0} {
            error "$library: section $process names no passive corner to replace"
        }
        set text [string map [list res_typical__cap_typical res_${res}__cap_$cap \
            res_nom res_$res cap_nom cap_$cap] $text]
    }
    return $text
}

# Lines of an ngspice log that make its results worthless.
proc reference::spice_errors {text} {
    set pattern {(?i)^\s*(error|fatal)\M|error:|simulation\(s\) aborted|unable to open|no such command|is not a valid|undefined parameter|too (few|many) parameters|unknown subckt|interrupted due to error|timestep too small}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Value of Rr in ohms as ngspice simulates it at a corner, from the current
# at 0.1 V in one small run at the corner's temperature.
proc reference::resistance {name {length {}}} {
    variable resistances
    lassign [resistor_key $name $length] key length
    if {[dict exists $resistances $key]} {
        return [dict get $resistances $key]
    }
    lassign [rr_run $name $length] run stem
    set value [lindex [run_resistors $name $run $stem [list [list res_xhigh_po_0p35 $length]]] 0]
    dict set resistances $key $value
    return $value
}

# The cache key of Rr at a corner, and its length.
proc reference::resistor_key {name length} {
    set corner [corner $name]
    if {$length eq ""} {
        set length [dict get [device Rr] length]
    }
    dict with corner {}
    return [list [list $process $res $cap $temp $length] $length]
}

# The deck of one resistor run: each resistor {type length} across its own
# probe source, its value printed by index.
proc reference::resistor_deck {name run stem resistors} {
    variable probe
    set corner [corner $name]
    file mkdir $run
    set lines [list "* resistors at $name, written by sizer/reference.tcl" \
        [models [dict get $corner process] [dict get $corner res] [dict get $corner cap]] \
        ".temp [dict get $corner temp]"]
    set index 0
    foreach resistor $resistors {
        lassign $resistor type length
        lappend lines "V$index top$index 0 $probe" "XR$index top$index 0 0 sky130_fd_pr__$type L=$length"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set index 0} {$index < [llength $resistors]} {incr index} {
        lappend lines "let r$index = $probe / (-i(v$index))" "print r$index"
    }
    lappend lines "quit" ".endc" ".end"
    set channel [open [file join $run $stem.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# The values of a finished resistor run, in the order of its deck.
proc reference::resistor_values {name run stem count failed message} {
    set log [file join $run $stem.log]
    set text [expr {[file readable $log] ? [read_text $log "the ngspice log"] : ""}]
    set errors [spice_errors $text]
    if {$failed || [llength $errors]} {
        set reason [expr {[llength $errors] ? [join [lrange $errors 0 1] "; "] : $message}]
        error "ngspice failed on the resistors at $name: $reason; see $log"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp -line "^r$index\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "ngspice gave no value of resistor $index at $name; see $log"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

# The whole run in the calling thread: deck, ngspice on one thread, values.
proc reference::run_resistors {name run stem resistors} {
    variable resistor_command
    resistor_deck $name $run $stem $resistors
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec sh -c $resistor_command sh $run $stem} message]
    return [resistor_values $name $run $stem [llength $resistors] $failed $message]
}

# Where Rr's run of a corner and length goes
proc reference::rr_run {name length} {
    variable folder
    return [list [file join $folder $name] resistor_[string map {. p} $length]um]
}

# Resistor runs of several corners side by side, each ngspice on one thread,
# started here and collected by finish_resistors. A corner whose run cannot
# be started or fails is left out of the cache, so that resistance runs it
# again when it is asked for and raises the error then, as it would have
# without this.
proc reference::start_resistors {names} {
    variable resistances
    variable resistor_command
    set ::env(OMP_NUM_THREADS) 1
    set started {}
    set keys {}
    foreach name $names {
        if {[catch {resistor_key $name {}} found]} {
            continue
        }
        lassign $found key length
        if {[dict exists $resistances $key] || $key in $keys} {
            continue
        }
        if {[catch {
            lassign [rr_run $name $length] run stem
            resistor_deck $name $run $stem [list [list res_xhigh_po_0p35 $length]]
            set channel [open |[list sh -c $resistor_command sh $run $stem] r]
        }]} {
            continue
        }
        lappend keys $key
        lappend started [list $name $key $run $stem $channel]
    }
    return $started
}

# Waits for each run. A failed run is left for resistance to repeat and report.
proc reference::finish_resistors {started} {
    variable resistances
    foreach entry $started {
        lassign $entry name key run stem channel
        set failed [catch {close $channel} message]
        if {![catch {resistor_values $name $run $stem 1 $failed $message} values]} {
            dict set resistances $key [lindex $values 0]
        }
    }
}

# Drain current and gate voltage of a device of some width from the table of
# one 5 um finger, at VSB = 0.
proc reference::drain_current {table temp length vgs vds width} {
    return [expr {[lookup::current $table $temp $length 0 $vgs $vds] * $width / [dict get $table width]}]
}

proc reference::gate_voltage {table temp length width current vds} {
    return [lookup::vgs_at_current $table $temp $length 0 $vds [expr {$current * [dict get $table width] / $width}]]
}

# The loop I = VGS_Mr1(I) / Rr, with Rr as simulated or as given. We take
# Mr1's current equal to the resistor's and so leave out the VDS difference
# of the mirror Mr3 and Mr4.
proc reference::solve {name {resistance {}}} {
    variable drain
    variable solutions
    set corner [corner $name]
    if {$resistance eq ""} {
        set resistance [resistance $name]
    }
    set key [inputs solve $name $corner $resistance]
    if {$key ne "" && [dict exists $solutions $key]} {
        return [dict get $solutions $key]
    }
    set temp [dict get $corner temp]
    set table [table [dict get $corner process] nfet_01v8_lvt]
    set mr1 [device Mr1]
    set length [dict get $mr1 length]
    set width [dict get $mr1 width]

    # The loop has a second solution without current near 0 V, which the
    # start-up leg leaves, so the search begins at 0.1 V.
    set low 0.1
    if {[drain_current $table $temp $length $low $drain $width] >= $low / $resistance} {
        error "$name: Mr1 already carries VGS / Rr at $low V"
    }
    set high {}
    foreach gate [dict get $table vgs] {
        if {$gate > $low && [drain_current $table $temp $length $gate $drain $width] > $gate / $resistance} {
            set high $gate
            break
        }
        if {$gate > $low} {
            set low $gate
        }
    }
    if {$high eq ""} {
        error "$name: Mr1 carries less than VGS / Rr over the whole table"
    }

    # bisection
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[drain_current $table $temp $length $middle $drain $width] > $middle / $resistance} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set gate [expr {($low + $high) / 2}]
    set solution [dict create resistance $resistance gate $gate current [expr {$gate / $resistance}]]
    if {$key ne ""} {
        dict set solutions $key $solution
    }
    return $solution
}

proc reference::current {name} {
    return [dict get [solve $name] current]
}

# The mirror chain of the netlist: Mr3 to Mb1 into the nbias diode Mb2, Mb3
# from nbias into the pbias diode Mb4, then the units of Mn1 from nbias and
# of Mp1 from pbias, with nodes A and B where the core notes put them.
proc reference::bias {name} {
    variable biases
    set corner [corner $name]
    set solution [solve $name]
    set key [inputs bias $name $corner $solution]
    if {$key ne "" && [dict exists $biases $key]} {
        return [dict get $biases $key]
    }
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set process [dict get $corner process]
    set nfet [table $process nfet_01v8_lvt]
    set pfet [table $process pfet_01v8_lvt]
    foreach device {Mr3 Mb1 Mb2 Mb3 Mb4 Mn1 Mp1} {
        set $device [device $device]
    }
    set node_a [figure "Nodes in V" A $name]
    set node_b [figure "Nodes in V" B $name]

    # Mr3 diode
    set current [dict get $solution current]
    set mirror [gate_voltage $pfet $temp [dict get $Mr3 length] [dict get $Mr3 width] $current diode]

    # nbias and pbias
    set nbias 0.6
    set pdrop 0.6
    set settled 0
    for {set round 0} {$round < 50 && !$settled} {incr round} {
        set feed [drain_current $pfet $temp [dict get $Mb1 length] $mirror [expr {$vdd - $nbias}] [dict get $Mb1 width]]
        set next_nbias [gate_voltage $nfet $temp [dict get $Mb2 length] [dict get $Mb2 width] $feed diode]
        set copy [drain_current $nfet $temp [dict get $Mb3 length] $next_nbias [expr {$vdd - $pdrop}] [dict get $Mb3 width]]
        set next_pdrop [gate_voltage $pfet $temp [dict get $Mb4 length] [dict get $Mb4 width] $copy diode]
        set settled [expr {abs($next_nbias - $nbias) < 1e-7 && abs($next_pdrop - $pdrop) < 1e-7}]
        set nbias $next_nbias
        set pdrop $next_pdrop
    }
    if {!$settled} {
        error "$name: nbias and pbias did not settle in 50 rounds"
    }

    # current sources
    set mn1 [expr {[dict get $Mn1 units] * [drain_current $nfet $temp [dict get $Mn1 length] $nbias $node_b [dict get $Mn1 width]]}]
    set mp1 [expr {[dict get $Mp1 units] * [drain_current $pfet $temp [dict get $Mp1 length] $pdrop [expr {$vdd - $node_a}] [dict get $Mp1 width]]}]

    set bias [dict merge $solution [dict create mirror_gate [expr {$vdd - $mirror}] nbias $nbias \
        pbias [expr {$vdd - $pdrop}] mb1 $feed mb3 $copy mn1 $mn1 mp1 $mp1 imbalance [expr {abs($mp1 - $mn1)}]]]
    if {$key ne ""} {
        dict set biases $key $bias
    }
    return $bias
}

proc reference::imbalance {name} {
    return [dict get [bias $name] imbalance]
}

# Range that the leakage loop needs in each direction (R17). It covers the
# systematic imbalance only. The random part is the mismatch bench's.
proc reference::loop_range {name} {
    return [expr {[leakage $name] + [imbalance $name]}]
}

# Leakage of either sign that the loop absorbs, the corner's ileak
proc reference::leakage {name} {
    return [dict get [corner $name] conditions ileak]
}

# Corner of the lowest current in a dict corner -> current. Names are taken
# in sorted order, so a tie goes the same way whatever the order given.
proc reference::lowest_corner {currents} {
    if {![dict size $currents]} {
        error "no corner to choose from"
    }
    set lowest {}
    foreach name [lsort [dict keys $currents]] {
        set value [dict get $currents $name]
        if {![string is double -strict $value]} {
            error "current '$value' at $name is no number"
        }
        if {$lowest eq "" || $value < [dict get $currents $lowest]} {
            set lowest $name
        }
    }
    return $lowest
}

# The body's coefficients from the model card resbody inside the kit's
# subcircuit sky130_fd_pr__res_xhigh_po: tc1 = a + b rs, tc2 and tnom.
proc reference::card {} {
    variable coefficients
    if {$coefficients ne ""} {
        return $coefficients
    }
    set path [file join [kit_root] libs.tech combined continuous models_resistors.spice]
    set text [read_text $path "the kit's resistor models"]
    if {![regexp -indices {\.subckt\s+sky130_fd_pr__res_xhigh_po\s} $text place]
            || [set end [string first ".ends sky130_fd_pr__res_xhigh_po" $text [lindex $place 0]]] < 0} {
        error "$path: no subcircuit sky130_fd_pr__res_xhigh_po"
    }
    set start [lindex $place 0]
    set decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "\\.model\\s+resbody\\s+r\\s+tc1\\s*=\\s*\\{($decimal)($decimal)\\*sw_sky130_fd_pr__res_xhigh_po_rs\\}\\s+tc2\\s*=\\s*($decimal)\\s+tnom\\s*=\\s*($decimal)"
    if {![regexp $pattern [string range $text $start $end] -> base slope tc2 tnom]} {
        error "$path: the card resbody of res_xhigh_po is no longer tc1 = {a + b*rs}, tc2, tnom"
    }
    set coefficients [dict create base $base slope $slope tc2 $tc2 tnom $tnom]
    return $coefficients
}

# Sheet resistance of res_xhigh_po at a resistor corner, with the library's
# corner_factor of 1.
proc reference::sheet {res} {
    variable sheets
    if {$res ni $spec::resistor_corners} {
        error "unknown resistor corner '$res' (known: $spec::resistor_corners)"
    }
    if {![dict exists $sheets $res]} {
        set name [dict get {typ nom low low high high} $res]
        set path [file join [kit_root] libs.tech combined continuous parameters_res_$name.spice]
        set text [read_text $path "the kit's resistor parameters"]
        if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([0-9.]+)\s*\+\s*corner_factor\s*\*\s*([-+]?[0-9.]+)\s*\}} \
                $text -> nominal shift]} {
            error "$path: cannot read the sheet resistance of res_xhigh_po"
        }
        dict set sheets $res [expr {$nominal + $shift}]
    }
    return [dict get $sheets $res]
}

# Silicon resistance over the simulated one at a temperature.
proc reference::tc_factor {temp {res typ}} {
    set card [card]
    set tc1 [expr {[dict get $card base] + [dict get $card slope] * [sheet $res]}]
    set offset [expr {$temp - [dict get $card tnom]}]
    return [expr {1 + $tc1 * $offset + [dict get $card tc2] * $offset ** 2}]
}

# A claimed factor against the card within a relative tolerance, and at the
# plan's temperatures against its rounded swing.
proc reference::check_factor {temp factor {tolerance 0.001}} {
    variable swing
    variable swing_points
    if {![string is double -strict $factor]} {
        error "factor '$factor' is no number"
    }
    set card [tc_factor $temp]
    set error [expr {$factor / $card - 1}]
    if {abs($error) > $tolerance} {
        error [format "factor %.4f at %g C is %+.2f %% off the model card's %.4f" $factor $temp [expr {100 * $error}] $card]
    }
    foreach {point planned} $swing {
        set percent [expr {100 * ($factor - 1)}]
        if {$temp == $point && abs($percent - $planned) > $swing_points} {
            error [format "factor %.4f at %g C means %+.1f %%, the plan says about %+d %%" $factor $temp $percent $planned]
        }
    }
    return $card
}

# Every corner, one process at a time so that only its tables are held, with
# the silicon estimate beside each.
proc reference::survey {} {
    set corners [corners]
    set found [dict create]
    foreach process $spec::processes {
        set names [dict keys [dict filter $corners script {name corner} {expr {[dict get $corner process] eq $process}}]]
        foreach name $names {
            set corner [dict get $corners $name]
            set bias [bias $name]
            set factor [tc_factor [dict get $corner temp] [dict get $corner res]]
            set silicon [expr {[dict get $bias resistance] * $factor}]
            dict set bias factor $factor
            dict set bias silicon_resistance $silicon
            dict set bias scaled_current [expr {[dict get $bias current] / $factor}]
            dict set bias solved_current [dict get [solve $name $silicon] current]
            dict set found $name $bias
        }
        forget
    }
    return [dict map {name corner} $corners {dict get $found $name}]
}

proc reference::difference {value reference} {
    return [format %+.1f [expr {100 * ($value / $reference - 1)}]]
}

# Figures of each corner against the schematic's simulation in the core notes.
proc reference::report {{survey {}}} {
    if {$survey eq ""} {
        set survey [survey]
    }
    set currents [simulated "Currents in uA"]
    puts "Reference and current sources from the tables, against the schematic in doc/fcicon.rst"
    puts [format "%-8s %8s %8s %6s %6s %8s %6s %6s %8s %6s %6s %9s %6s %10s" corner Rr_kohm Iref_ua sim diff% \
        Ip1_ua sim diff% In1_ua sim diff% imbal_ua sim range_ua]
    set references [dict create]
    dict for {name bias} $survey {
        set reference [expr {1e6 * [dict get $bias current]}]
        set mp1 [expr {1e6 * [dict get $bias mp1]}]
        set mn1 [expr {1e6 * [dict get $bias mn1]}]
        set simulated_reference [dict get $currents reference $name]
        set simulated_mp1 [dict get $currents Mp1 $name]
        set simulated_mn1 [dict get $currents Mn1 $name]
        dict set references $name [dict get $bias current]
        puts [format "%-8s %8.2f %8.3f %6.2f %6s %8.1f %6.1f %6s %8.1f %6.1f %6s %9.2f %6.1f %10.2f" $name \
            [expr {1e-3 * [dict get $bias resistance]}] \
            $reference $simulated_reference [difference $reference $simulated_reference] \
            $mp1 $simulated_mp1 [difference $mp1 $simulated_mp1] \
            $mn1 $simulated_mn1 [difference $mn1 $simulated_mn1] \
            [expr {1e6 * [dict get $bias imbalance]}] [expr {abs($simulated_mp1 - $simulated_mn1)}] \
            [expr {1e6 * [loop_range $name]}]]
    }
    set lowest [lowest_corner $references]
    set worst [lindex [lsort -real -decreasing [dict values [dict map {name bias} $survey {dict get $bias imbalance}]]] 0]
    puts [format "The reference is lowest at %s, %.2f of its tt value. The leakage loop needs %.2f uA each way there, %.2f uA with the worst imbalance of all corners." \
        $lowest [expr {[dict get $references $lowest] / [dict get $references tt]}] \
        [expr {1e6 * [loop_range $lowest]}] [expr {1e6 * ([leakage $lowest] + $worst)}]]
    return $lowest
}

# Silicon estimate: the card's coefficients on the simulated resistor. The
# current is estimated twice, as 1/R at a fixed Vgs and by solving the loop
# again with the silicon resistor. Both are estimates, not simulations.
proc reference::silicon_report {{survey {}}} {
    if {$survey eq ""} {
        set survey [survey]
    }
    puts "Silicon estimate with the model card's temperature coefficients of res_xhigh_po"
    puts [format "%-8s %6s %5s %8s %10s %10s %8s %12s %12s" corner temp_c res factor Rr_sim_k Rr_si_k Iref_ua \
        Iref_1/R_ua Iref_loop_ua]
    dict for {name bias} $survey {
        set corner [corner $name]
        puts [format "%-8s %6g %5s %8.4f %10.2f %10.2f %8.3f %12.3f %12.3f" $name [dict get $corner temp] \
            [dict get $corner res] [dict get $bias factor] [expr {1e-3 * [dict get $bias resistance]}] \
            [expr {1e-3 * [dict get $bias silicon_resistance]}] [expr {1e6 * [dict get $bias current]}] \
            [expr {1e6 * [dict get $bias scaled_current]}] [expr {1e6 * [dict get $bias solved_current]}]]
    }
    set lowest [lowest_corner [dict map {name bias} $survey {dict get $bias solved_current}]]
    puts "With the coefficients applied the loop's current is lowest at $lowest."
    return $lowest
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: tclsh sizer/reference.tcl"
        exit 2
    }
    if {[catch {
        set survey [reference::survey]
        reference::report $survey
        puts ""
        reference::silicon_report $survey
    } message]} {
        puts stderr "reference: $message"
        exit 1
    }
}
