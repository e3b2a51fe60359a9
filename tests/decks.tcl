# The runner of the benches' method tests. It runs a bench's own deck on a
# channel of ideal elements, as signoff runs it but without the kit.

source [file join $root benches reading.tcl]
source [file join $root benches predicted.tcl]
source [file join $root sizer spec.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# the typical corner's supply and test conditions, as signoff gives them
set typical_corner [dict get [spec::corners $spec::limits] tt]
set plan_params [dict merge [list vdd [dict get $typical_corner vdd]] [dict get $typical_corner conditions]]

# The deck of a bench on a channel file, in a folder of its own, with the
# lines of the deck and of the channel changed by the maps of options
# (deck_map, channel_map) and the conditions of params. The ideal channels
# have none of the core's nodes and devices, so the deck's starting guesses and
# the noise bench's device contributions are left out. Returns the figures
# that the deck printed, and runs each folder once.
set deck_runs {}
proc deck_run {folder bench channel {options {}}} {
    if {[dict exists $::deck_runs $folder]} {
        return [dict get $::deck_runs $folder]
    }
    set options [dict merge [list params $::plan_params deck_map {} channel_map {}] $options]
    file delete -force $folder
    file mkdir $folder

    # channel
    set output [open [file join $folder channel.spice] w]
    puts -nonewline $output [string map [dict get $options channel_map] [reading::text $channel "the channel"]]
    close $output

    # title, conditions, channel, then the deck
    set lines [split [string map [dict get $options deck_map] \
        [reading::text [file join $::root benches $bench.sp] "the $bench deck"]] \n]
    set deck [list "* $bench bench on [file tail $channel], written by tests/decks.tcl"]
    dict for {key value} [dict get $options params] {
        lappend deck ".param $key=$value"
    }
    lappend deck ".include channel.spice"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.nodeset\M} $line] ||
            [regexp -nocase {^\s*\.include\s+(nodeset_\w+|noise_contributions)\.sp} $line]} {
            continue
        }

        # the bench's own includes, from the benches folder
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> head name]} {
            set line "$head[file normalize [file join $::root benches $name]]"
        }
        lappend deck $line
    }
    set output [open [file join $folder run.sp] w]
    puts $output [join $deck \n]
    close $output

    # one thread, as in signoff's start-up file
    set output [open [file join $folder .spiceinit] w]
    puts $output "set num_threads=1\nset ngbehavior=hsa"
    close $output

    # ngspice in its folder
    set log [file join $folder run.log]
    if {[catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder ($message); see $log"
    }

    # Any error, fatal stop or failed measurement fails the run. A figure's
    # own name may hold 'error', so figure lines are passed over.
    foreach line [split [reading::text $log "the run's log"] \n] {
        if {[regexp {^\s*\w+ = } $line]} {
            continue
        }
        if {[regexp -nocase {error|fatal|timestep too small| failed!$} $line]} {
            error "ngspice reported '[string trim $line]' in $folder"
        }
    }
    set figures [predicted::figures $log]
    dict set ::deck_runs $folder $figures
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [reading::number [dict get $figures $name] $name]
}

# figures to two decimals, for exact expectations
proc rounded {figures names} {
    lmap name $names {format %.2f [dict get $figures $name]}
}
