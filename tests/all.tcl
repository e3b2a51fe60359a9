# Runs every tests/*.test file in one interpreter and ends with one line of counts.
# A test named in tests/misses is a known miss: it still runs and is reported,
# but it does not fail the suite.

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
tcltest::configure -testdir $here -verbose {} {*}$argv

# known misses
set misses {}
if {[file exists $here/misses]} {
    set channel [open $here/misses r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# record each failure by name
set failures {}
rename tcltest::test tcltest::PlainTest
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::PlainTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failures $name
    }
}
namespace import tcltest::*

foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend failures [file tail $file]
        incr tcltest::numTests(Failed)
    }
}

set passed $tcltest::numTests(Passed)
set listed {}
set failed {}
foreach name $failures {
    if {$name in $misses} { lappend listed $name } else { lappend failed $name }
}
foreach name $listed {
    puts "listed miss: $name"
}
foreach name $failed {
    puts "failed: $name"
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
