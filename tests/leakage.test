source [file join $root benches leakage_margin.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

set leakage_build [file join $root build tests leakage]

# the corner's test conditions as signoff hands them to a deck
set leakage_params {
    vdd 1.5 cdet 5e-12 cload 0.5e-12 qmip 4e-15 qfull 400e-15
    te 7e-9 th 20e-9 ileak 10e-6 tshape 25e-9
}

# The leakage bench's own deck on the synthetic channel, in a folder of its
# own, with the lines of the deck changed by map. Returns the folder and the
# figures, and runs each name once.
set synthetic_runs {}
proc synthetic_run {name {map {}}} {
    if {[dict exists $::synthetic_runs $name]} {
        return [dict get $::synthetic_runs $name]
    }
    set folder [file join $::leakage_build $name]
    file delete -force $folder
    file mkdir $folder

    # bench deck without its title line
    set channel [open [file join $::root benches leakage.sp] r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set body [string map $map [join $lines \n]]

    # title, conditions and the synthetic channel
    set deck [list "* leakage bench on the synthetic channel, written by tests/leakage.test"]
    dict for {param value} $::leakage_params {
        lappend deck ".param $param=$value"
    }
    lappend deck ".include [case leakage_channel.spice]" $body
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel

    # one ngspice run, one thread
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder: $message"
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        error "ngspice reported '$line' in $folder"
    }

    # name = number lines
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            if {![leakage::finite $value]} {
                error "$figure = $value in $folder is no number"
            }
            dict set figures $figure $value
        }
    }
    dict set ::synthetic_runs $name [list $folder $figures]
    return [list $folder $figures]
}

proc rounded {figures names} {
    lmap name $names {format %.2f [dict get $figures $name]}
}

# gain change on the synthetic channel
test leakage-gain-change {the bench reads 6 % with leakage fed in and 2 % with leakage drawn out} -body {
    lassign [synthetic_run plain] folder figures
    rounded $figures {gain_change_plus_pct gain_change_minus_pct gain_change_pct}
} -result {6.00 2.00 6.00}

test leakage-gain-sign {the gain is the fall of the output below its baseline, 2.23 mV here} -body {
    lassign [synthetic_run plain] folder figures
    format %.2f [dict get $figures gain_mv]
} -result 2.23

test leakage-sign-swapped {a leakage source turned round reads the two signs swapped} -body {
    lassign [synthetic_run swapped {{Ileak 0 in} {Ileak in 0}}] folder figures
    rounded $figures {gain_change_plus_pct gain_change_minus_pct}
} -result {2.00 6.00}

# loop range on the synthetic channel
test leakage-margin-synthetic {the bench's sweeps find the edges at +25 uA and -18 uA} -body {
    lassign [synthetic_run plain] folder figures
    set lines [leakage::margins $folder 10e-6]
    regexp {lcc_margin_plus_ua = (\S+)} $lines -> plus
    regexp {lcc_margin_minus_ua = (\S+)} $lines -> minus
    regexp {lcc_margin_ua = (\S+)} $lines -> worst
    list [format %.2f $plus] [format %.2f $minus] [format %.2f $worst]
} -result {15.00 8.00 8.00}

# edge of a synthetic sweep
test leakage-edge-plus {a rising sweep crosses 20 mV halfway between 29 and 30 uA} -body {
    lassign [leakage::edge [leakage::read_sweep [case leakage_sweep_plus.txt]]] edge lone
    list [format %.3f [expr {$edge * 1e6}]] $lone
} -result {29.500 0}

test leakage-edge-minus {a falling sweep crosses 20 mV halfway between -11 and -12 uA} -body {
    lassign [leakage::edge [leakage::read_sweep [case leakage_sweep_minus.txt]]] edge lone
    list [format %.3f [expr {$edge * 1e6}]] $lone
} -result {11.500 0}

test leakage-edge-lone {a lone false point inside the range is passed over and counted} -body {
    lassign [leakage::edge [leakage::read_sweep [case leakage_sweep_lone.txt]]] edge lone
    list [format %.3f [expr {$edge * 1e6}]] $lone
} -result {29.500 1}

test leakage-margins {the margins are the edges less ileak, and the smaller is the figure} -setup {
    set folder [file join $leakage_build margins]
    file delete -force $folder
    file mkdir $folder
    file copy [case leakage_sweep_plus.txt] [file join $folder leakage_plus.txt]
    file copy [case leakage_sweep_minus.txt] [file join $folder leakage_minus.txt]
} -body {
    leakage::margins $folder 10e-6
} -result {lcc_edge_plus_ua = 29.5
lcc_edge_minus_ua = 11.5
lcc_margin_plus_ua = 19.5
lcc_margin_minus_ua = 1.5
lcc_margin_ua = 1.5
lcc_lone_points = 0}

# sweeps that give no figure
test leakage-edge-unreached {a sweep that stays inside the window has no edge} -body {
    leakage::edge [leakage::read_sweep [case leakage_sweep_short.txt]]
} -returnCodes error -match glob -result {*does not reach the loop's edge*}

test leakage-sweep-garbled {a point that is no number is refused} -body {
    leakage::read_sweep [case leakage_sweep_garbled.txt]
} -returnCodes error -match glob -result {*line 5: '4.0000000000e-06  nan' is no pair of numbers*}

test leakage-sweep-missing {a missing sweep is refused} -body {
    leakage::read_sweep [case leakage_sweep_none.txt]
} -returnCodes error -match glob -result {*cannot read the sweep*}

test leakage-post-unset {the post script fails without the run's folder} -body {
    exec env -u SIGNOFF_DIR SIGNOFF_ILEAK=1e-05 tclsh [file join $root benches leakage_margin.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}
