# The noise bench with the thermal noise of every res_xhigh_po body, which
# ngspice leaves out. Each instance keeps its kit device and gains an
# injector, a plain resistor of R_body from a private node to ground and a
# current source of 1/R_total times that node's voltage across the instance.
# Its density is 4kT R_body / R_total^2, the body's noise as the heads pass it
# to the terminals, and it carries no DC current, so only .noise sees it.

set resistor_noise_folder [file dirname [file normalize [info script]]]
source [file join $resistor_noise_folder reading.tcl]
source [file join $resistor_noise_folder predicted.tcl]

namespace eval resistor_noise {
    variable root [file dirname $::resistor_noise_folder]

    # the kit's wrappers of the body, and the bare device
    variable wrappers {0p35 0p69 1p41 2p85 5p73}

    # the schematics that give the shares their names
    variable schematics {design/fcicon.spice design/channel.spice}

    # the bench whose analysis we run
    variable bench benches/noise.sp

    # volts across each resistor of the measurement deck
    variable probe_volts 1e-3
}

# Logical lines of a netlist as {number first last text}: number is the first
# physical line (from 1), first and last are list indexes of the physical
# lines, and text is the line with its '+' continuations joined. A
# continuation may follow comment or blank lines.
proc resistor_noise::logical_lines {text} {
    set result {}
    set open -1
    set index 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && $open >= 0} {
            lassign [lindex $result $open] number first - joined
            lset result $open [list $number $first $index "$joined $rest"]
        } else {
            lappend result [list [expr {$index + 1}] $index $index $line]
            if {![regexp {^\s*(\*|$)} $line]} {
                set open [expr {[llength $result] - 1}]
            }
        }
        incr index
    }
    return $result
}

# Words of a line, without its inline comment, with 'key = value' closed up.
proc resistor_noise::words {line} {
    regsub {;.*$} $line {} line
    regsub {\s\$.*$} $line {} line
    regsub -all {\s*=\s*} [string trim $line] = line
    return [regexp -all -inline {\S+} $line]
}

# The subckt that an instance line names: the word before its first
# parameter, or its last word.
proc resistor_noise::subckt_index {words} {
    set index [lsearch -glob $words *=*]
    if {$index < 0} {
        return [expr {[llength $words] - 1}]
    }
    return [expr {$index - 1}]
}

# Body nodes of a res_xhigh_po instance, below its own name.
proc resistor_noise::body_nodes {subckt} {
    if {[string equal -nocase $subckt sky130_fd_pr__res_xhigh_po]} {
        return {t1 t2}
    }
    return {x0.t1 x0.t2}
}

# The res_xhigh_po instances of a netlist, each a dict of name, cell (the
# enclosing subckt, or empty at the top), nets (r0 r1), sub, subckt, params
# (key value, sorted), key (one per distinct resistor), number and last (the
# index of its last physical line). A line that names res_xhigh_po but cannot
# be read is an error that names it.
proc resistor_noise::instances {text where} {
    variable wrappers
    set known [list sky130_fd_pr__res_xhigh_po {*}[lmap size $wrappers {string cat sky130_fd_pr__res_xhigh_po_ $size}]]
    set result {}
    set cells {}
    foreach logical [logical_lines $text] {
        lassign $logical number first last line
        set words [words $line]
        set head [string tolower [lindex $words 0]]

        # enclosing subckt
        if {$head eq ".subckt"} {
            lappend cells [string tolower [lindex $words 1]]
            continue
        }
        if {$head eq ".ends"} {
            set cells [lrange $cells 0 end-1]
            continue
        }
        if {[string index $head 0] ne "x" || [lsearch -nocase -glob $words sky130_fd_pr__res_xhigh_po*] < 0} {
            continue
        }
        set problem "$where:$number: cannot read the res_xhigh_po instance '[string trim $line]'"

        # subckt and nodes
        set at [subckt_index $words]
        set subckt [string tolower [lindex $words $at]]
        if {$subckt ni $known} {
            error "$problem: '[lindex $words $at]' stands where its subckt should, and it is none of $known"
        }
        set nodes [lrange $words 1 $at-1]
        if {[llength $nodes] != 3} {
            error "$problem: [llength $nodes] nodes where r0, r1 and sub are expected"
        }

        # parameters
        set params {}
        foreach word [lrange $words $at+1 end] {
            if {![regexp {^([A-Za-z_]\w*)=(.*)$} $word -> key value]} {
                error "$problem: '$word' is no parameter"
            }
            set key [string tolower $key]
            if {[dict exists $params $key]} {
                error "$problem: $key is given twice"
            }
            if {![reading::finite $value]} {
                error "$problem: $key '$value' is no plain number"
            }
            dict set params $key $value
        }
        if {![dict exists $params l]} {
            error "$problem: no l="
        }
        set params [lsort -stride 2 -index 0 $params]
        lappend result [dict create name [lindex $words 0] cell [lindex $cells end] \
            nets [lrange $nodes 0 1] sub [lindex $nodes 2] subckt $subckt params $params \
            key [list $subckt {*}$params] number $number last $last]
    }
    return $result
}

# The measurement deck of a list of distinct resistors: each copy with the
# probe's volts across it and its sub at 0.
proc resistor_noise::measurement_deck {header keys} {
    variable probe_volts
    set deck [list "* res_xhigh_po at the corner, written by benches/resistor_noise.tcl" ".include $header"]
    set control [list .control "set numdgt=12" op]
    set index 0
    foreach key $keys {
        incr index
        set params [lmap {name value} [lrange $key 1 end] {string cat $name = $value}]
        lappend deck "Vmeasure_$index measure_$index 0 $probe_volts" \
            "Xmeasure_$index measure_$index 0 0 [lindex $key 0] [join $params]"
        lassign [lmap node [body_nodes [lindex $key 0]] {string cat xmeasure_$index . $node}] one two
        lappend control "let current_$index = -i(vmeasure_$index)" \
            "let total_$index = $probe_volts/current_$index" \
            "let body_$index = (v($one) - v($two))/current_$index" \
            "print total_$index" "print body_$index"
    }
    return [join [concat $deck $control .endc .end] \n]\n
}

# Errors that void a run. A figure's own name may hold 'error', so figure
# lines are passed over.
proc resistor_noise::check_log {log} {
    foreach line [split [reading::text $log "the run's log"] \n] {
        if {[regexp {^\s*\w+ = } $line]} {
            continue
        }
        if {[regexp -nocase {error|fatal|timestep too small| failed!$|not available|no such} $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
    }
}

# ngspice on a deck of a folder, with the start-up file of one thread that
# the environment names.
proc resistor_noise::simulate {folder deck log} {
    if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file isfile [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "SPICE_USERINIT_DIR names no folder with ngspice's start-up file"
    }
    if {[catch {exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $deck $log} message]} {
        error "ngspice failed on $deck in $folder ($message); see $log"
    }
    check_log [file join $folder $log]
}

# R_total and R_body of each distinct resistor of the instances, as a dict
# of key to {total ohms body ohms}, measured in folder under the header.
proc resistor_noise::measure {folder header found} {
    set keys [lsort -unique [lmap instance $found {dict get $instance key}]]
    set values {}
    if {$keys eq ""} {
        return $values
    }
    set output [open [file join $folder measure.sp] w]
    puts -nonewline $output [measurement_deck $header $keys]
    close $output
    simulate $folder measure.sp measure.log
    set text [reading::text [file join $folder measure.log] "the measurement's log"]
    set index 0
    foreach key $keys {
        incr index
        foreach name {total body} {
            if {![regexp -line "^${name}_$index = (\\S+)\\s*$" $text -> value]} {
                error "[file join $folder measure.log]: no ${name}_$index for $key"
            }
            set $name [reading::number $value "[file join $folder measure.log], ${name}_$index"]
        }
        if {!($body > 0 && $body <= $total)} {
            error "[file join $folder measure.log]: R_body $body and R_total $total of $key are no body inside its heads"
        }
        dict set values $key [dict create total $total body $body]
    }
    return $values
}

# The netlist with an injector after each res_xhigh_po instance, and the list
# of instances injected. A netlist with none comes back unchanged.
proc resistor_noise::rewrite {text values {where netlist}} {
    set found [instances $text $where]
    if {$found eq ""} {
        return [list $text {}]
    }
    set lines [split $text \n]
    set used [lmap word [regexp -all -inline {\S+} [string tolower $text]] {string trimright $word ")"}]
    set after {}
    foreach instance $found {
        set name [string tolower [dict get $instance name]]
        set key [dict get $instance key]
        if {![dict exists $values $key]} {
            error "$where:[dict get $instance number]: no measured R_body and R_total for $key"
        }
        set node injector_$name
        if {$node in $used} {
            error "$where: the injector's node $node is already a name of the netlist"
        }
        lassign [dict get $instance nets] one two
        set body [dict get $values $key body]
        set gain [expr {1.0 / [dict get $values $key total]}]
        dict lappend after [dict get $instance last] \
            "* body noise of [dict get $instance name]" \
            [format "Rinj_%s %s 0 %.10g" $name $node $body] \
            [format "Ginj_%s %s %s %s 0 %.10g" $name $one $two $node $gain]
    }
    set result {}
    set index 0
    foreach line $lines {
        lappend result $line
        if {[dict exists $after $index]} {
            lappend result {*}[dict get $after $index]
        }
        incr index
    }
    return [list [join $result \n] $found]
}

# Paths of every instance of each subckt, as a dict of cell to instance
# paths ('xch.xcore'), walked from the top-level instances of the texts that
# make up one deck. The top level itself is the cell "" with path "".
proc resistor_noise::paths {texts} {
    set children {}
    set top {}
    foreach text $texts {
        set cells {}
        set control 0
        foreach logical [logical_lines $text] {
            set words [words [lindex $logical 3]]
            set head [string tolower [lindex $words 0]]
            switch -- $head {
                .control { set control 1; continue }
                .endc { set control 0; continue }
                .subckt { lappend cells [string tolower [lindex $words 1]]; continue }
                .ends { set cells [lrange $cells 0 end-1]; continue }
            }
            if {$control || [string index $head 0] ne "x"} {
                continue
            }
            set pair [list $head [string tolower [lindex $words [subckt_index $words]]]]
            if {$cells eq ""} {
                lappend top $pair
            } else {
                dict lappend children [lindex $cells end] $pair
            }
        }
    }

    # walk down from the top
    set result [dict create "" [list ""]]
    set level [lmap pair $top {list [lindex $pair 0] [lindex $pair 1]}]
    set depth 0
    while {$level ne ""} {
        if {[incr depth] > 50} {
            error "the subckts instantiate one another without end"
        }
        set next {}
        foreach pair $level {
            lassign $pair path cell
            dict lappend result $cell $path
            if {[dict exists $children $cell]} {
                foreach child [dict get $children $cell] {
                    lappend next [list $path.[lindex $child 0] [lindex $child 1]]
                }
            }
        }
        set level $next
    }
    return $result
}

# The noise vector of an injector of instance name at a path.
proc resistor_noise::vector {path name} {
    set element rinj_[string tolower $name]
    if {$path eq ""} {
        return onoise_$element
    }
    return onoise_r.$path.$element
}

# Share names of the injected instances, in their order: the schematic's
# instance name where one instance of the same cell, subckt and pair of nets
# matches, else the instance's own name, and the cell before it where two
# would still be alike.
proc resistor_noise::share_names {injected schematic_texts} {
    set schematic {}
    foreach {where text} $schematic_texts {
        lappend schematic {*}[instances $text $where]
    }
    set names {}
    foreach instance $injected {
        set nets [lsort [lmap net [dict get $instance nets] {string tolower $net}]]
        set matches {}
        foreach candidate $schematic {
            if {[dict get $candidate cell] eq [dict get $instance cell] &&
                [dict get $candidate subckt] eq [dict get $instance subckt] &&
                [lsort [lmap net [dict get $candidate nets] {string tolower $net}]] eq $nets} {
                lappend matches [dict get $candidate name]
            }
        }
        if {[llength $matches] == 1} {
            lappend names [regsub {^x} [string tolower [lindex $matches 0]] {}]
        } else {
            lappend names [string tolower [dict get $instance name]]
        }
    }

    # names taken twice
    foreach pass {own cell} {
        set count {}
        foreach name $names {
            dict incr count $name
        }
        set index 0
        foreach instance $injected {
            if {[dict get $count [lindex $names $index]] > 1} {
                set own [string tolower [dict get $instance name]]
                if {$pass eq "cell"} {
                    set own [dict get $instance cell]_$own
                }
                lset names $index $own
            }
            incr index
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "two injected resistors share one name in [join $names {, }]"
    }
    return $names
}

# Control lines that integrate each injector's share of the ENC on the band's
# grid, as benches/noise_contributions.sp integrates the devices. A vector that
# is missing leaves density unset, so the next line fails the run.
proc resistor_noise::share_lines {injected names paths} {
    set lines [list "* resistors' bodies, through their injectors"]
    foreach instance $injected name $names {

        # cells that the deck never instantiates add nothing
        set cell [dict get $instance cell]
        if {![dict exists $paths $cell]} {
            continue
        }
        lappend lines "let power = 0"
        foreach path [dict get $paths $cell] {
            lappend lines "unlet density" \
                "let density = [vector $path [dict get $instance name]]" \
                {let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2} \
                {let power = power + mean(area)*length(area)}
        }
        lappend lines "let enc_res_${name}_e = sqrt(power)*electrons" \
            "echo \"enc_res_${name}_e = \$&enc_res_${name}_e\""
    }
    return $lines
}

# Body of the noise bench
proc resistor_noise::bench_body {} {
    variable root
    variable bench
    return [reading::deck_body [file join $root $bench] "the noise bench"]
}

# The run deck: a title, the header, the rewritten netlist and the bench,
# with the shares before the end of its control section.
proc resistor_noise::run_deck {header netlist body shares} {
    set deck [list "Equivalent noise charge of the channel with the bodies of its res_xhigh_po, written by benches/resistor_noise.tcl" \
        ".include $header" ".include $netlist"]
    lappend deck {*}[reading::before_endc $body $shares "the noise bench"]
    return [join $deck \n]\n
}

# One corner of the bench, as signoff runs a command. Returns the lines to
# print.
proc resistor_noise::run {predictions} {
    variable root
    variable schematics
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    reading::text $header "the header"
    set netlist_path $::env(SIGNOFF_NETLIST)
    set netlist [reading::text $netlist_path "the netlist under test"]

    # measurement and rewritten netlist
    set values [measure $folder $header [instances $netlist $netlist_path]]
    lassign [rewrite $netlist $values $netlist_path] text injected
    set rewritten [file join $folder cells_injected.spice]
    set output [open $rewritten w]
    puts -nonewline $output $text
    close $output

    # shares and the run deck
    set body [bench_body]
    set paths [paths [list [join $body \n] $text]]
    set schematic_texts {}
    foreach path $schematics {
        lappend schematic_texts $path [reading::text [file join $root $path] "the schematic"]
    }
    set names [share_names $injected $schematic_texts]
    set output [open [file join $folder run.sp] w]
    puts -nonewline $output [run_deck $header $rewritten $body [share_lines $injected $names $paths]]
    close $output
    simulate $folder run.sp run.log

    # figures
    set log [file join $folder run.log]
    set empty [regexp -all -inline -line {^[A-Za-z_]\w*\s*=\s*$} [reading::text $log "the run's log"]]
    if {$empty ne ""} {
        error "$log: '[string trim [lindex $empty 0]]' has no value"
    }
    set figures [predicted::figures $log]
    dict for {name value} $figures {
        reading::number $value "$log, $name"
    }
    set lines [lmap {name value} $figures {string cat "$name = $value"}]
    if {![dict exists $figures enc_e]} {
        error "$log: no line 'enc_e = number'"
    }
    set enc [reading::number [dict get $figures enc_e] "$log, enc_e"]
    set resistors 0.0
    foreach instance $injected name $names {
        if {![dict exists $paths [dict get $instance cell]]} {
            continue
        }
        set figure enc_res_${name}_e
        if {![dict exists $figures $figure]} {
            error "$log: no line '$figure = number'"
        }
        set share [reading::number [dict get $figures $figure] "$log, $figure"]
        set resistors [expr {$resistors + $share ** 2}]
    }

    # ENC without the resistors
    # The noise powers of independent sources add, so the ENC without the
    # injectors is the root of the total's square less the squared shares.
    set rest [expr {$enc ** 2 - $resistors}]
    if {$rest < 0} {
        error "the resistors' shares add to more than enc_e [format %.6g $enc]"
    }
    lappend lines [format "enc_resistors_e = %.6g" [expr {sqrt($resistors)}]]
    lappend lines [format "enc_without_resistors_e = %.6g" [expr {sqrt($rest)}]]

    # the model's ENC against the bench
    lappend lines {*}[predicted::compare noise $::env(SIGNOFF_CORNER) $log $predictions]
    return $lines
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set predictions [file join $resistor_noise::root $predicted::default_predictions]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--predictions"} {
        set predictions [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/resistor_noise.tcl \[--predictions FILE\]"
        exit 2
    }
    if {[catch {resistor_noise::run $predictions} lines]} {
        puts stderr "resistor_noise: $lines"
        exit 1
    }
    puts [join $lines \n]
}
