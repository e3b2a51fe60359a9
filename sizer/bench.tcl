# Wall time of one sizing run of sizer/size.tcl once the device tables exist.
# This is a benchmark and judges nothing.

set root [file dirname [file dirname [file normalize [info script]]]]

lassign $argv sizing folder
if {$sizing eq ""} { set sizing [file join $root sizer first_cut.tcl] }
if {$folder eq ""} { set folder [file join $root build bench_sizer] }

# one run in its own process, as make trade runs it
set start [clock milliseconds]
if {[catch {exec [info nameofexecutable] [file join $root sizer size.tcl] --sizing $sizing --out $folder} report]} {
    puts stderr "bench: the sizing run failed: $report"
    exit 1
}
set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]

puts $report
puts [format "sizing run: %.1f s wall" $elapsed]
