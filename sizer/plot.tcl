# Area against ENC of the trade, drawn by gnuplot: the front of every
# candidate the model solved, and the candidates that the benches ran.

lassign $argv pareto png
if {$png eq "" || ![file readable $pareto]} {
    puts stderr "plot: usage tclsh sizer/plot.tcl PARETO PNG, with a readable PARETO"
    exit 1
}

# rows of the trade
set channel [open $pareto r]
set front {}
set simulated {}
set number 0
while {[gets $channel line] >= 0} {
    incr number
    if {[string index $line 0] eq "#" || [string match area_um2* $line]} {
        continue
    }
    set fields [split $line \t]
    if {[llength $fields] != 7} {
        puts stderr "plot: $pareto:$number: [llength $fields] fields where 7 belong"
        exit 1
    }
    lassign $fields area enc gain meets on_front round bench
    if {![string is double -strict $area] || ![string is double -strict $enc]} {
        puts stderr "plot: $pareto:$number: area '$area' or ENC '$enc' is no number"
        exit 1
    }
    if {$on_front eq "yes"} {
        lappend front "$enc $area"
    }
    if {$round ne "-"} {
        lappend simulated "$enc $area $bench"
    }
}
close $channel
if {![llength $front]} {
    puts stderr "plot: $pareto holds no row on the front"
    exit 1
}

set data [file rootname $png].dat
set channel [open $data w]
puts $channel [join $front \n]
puts $channel "\n"
puts $channel [join [expr {[llength $simulated] ? $simulated : {{NaN NaN -}}}] \n]
close $channel

set commands [list \
    "set terminal pngcairo size 800,560 font 'Sans,11'" \
    "set output '$png'" \
    "set xlabel 'worst ENC with the resistors over the corners and crossings (e)'" \
    "set ylabel 'core area by the frozen model (um^2)'" \
    "set title 'Trade of the FCICON core' noenhanced" \
    "set grid" \
    "plot '$data' index 0 using 1:2 with linespoints linewidth 2 title 'front of the solved candidates', \
          '' index 1 using 1:2 with points pointtype 7 pointsize 2 title 'simulated by the short benches', \
          '' index 1 using 1:2:3 with labels offset 2,0.8 notitle"]
if {[catch {exec -ignorestderr gnuplot << [join $commands \n]} message]} {
    puts stderr "plot: gnuplot failed: $message"
    exit 1
}
file delete $data
