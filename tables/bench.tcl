# Time of the table sweep against one ngspice launch per (device, L, VSB)
# point, on the reduced grid of one corner. This is a benchmark and judges
# nothing.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tables sweep.tcl]

lassign $argv corner folder
if {$corner eq ""} { set corner tt }
if {$folder eq ""} { set folder [file join $root build tables_bench] }
file delete -force $folder
set grid [dict get $sweep::grids reduced]

# one session for the corner
set start [clock milliseconds]
sweep::run [list $corner] 1 reduced [file join $folder session]
set session [expr {([clock milliseconds] - $start) / 1000.0}]

# one launch for each device, length and vsb
set all_devices $sweep::devices
set launches 0
set start [clock milliseconds]
dict for {device entry} $all_devices {
    lassign $entry polarity lengths
    foreach length $lengths {
        foreach vsb [dict get $grid vsb] {
            set sweep::devices [dict create $device [list $polarity [list $length]]]
            set point [dict replace $grid vsb [list $vsb]]
            set run [file join $folder launch $device-$length-$vsb]
            file mkdir $run
            set channel [open [file join $run sweep.sp] w]
            puts -nonewline $channel [sweep::deck $corner $point [list $device]]
            close $channel
            set ::env(OMP_NUM_THREADS) 1
            if {[catch {exec sh -c "cd $run && ngspice -b sweep.sp > sweep.log 2>&1"} message]} {
                puts stderr "bench: ngspice failed in $run: $message"
                exit 1
            }
            incr launches
        }
    }
}
set sweep::devices $all_devices
set launched [expr {([clock milliseconds] - $start) / 1000.0}]

puts "grid: reduced, corner $corner, [dict get $grid step] V steps, vsb [dict get $grid vsb], temperatures [dict get $grid temperatures]"
puts [format "one session per corner: %.1f s" $session]
puts [format "one launch per (device, L, VSB): %.1f s in %d launches" $launched $launches]
puts [format "ratio: %.1f" [expr {$launched / $session}]]
