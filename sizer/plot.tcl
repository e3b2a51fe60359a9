# Area against ENC of the Ci/Cdet trade, drawn by gnuplot.

lassign $argv pareto png
if {$png eq "" || ![file readable $pareto]} {
    puts stderr "plot: usage tclsh sizer/plot.tcl PARETO PNG, with a readable PARETO"
    exit 1
}

# rows of the trade
set channel [open $pareto r]
set points {}
set paper {}
while {[gets $channel line] >= 0} {
    if {[string index $line 0] eq "#" || [string match ci_cdet* $line]} {
        continue
    }
    lassign [split $line \t] ratio actual area enc gain meets
    if {![string is double -strict $area]} {
        continue
    }
    lappend points "$enc $area $ratio"
    if {$paper eq "" || abs($ratio - 1.0 / 3) < abs([lindex $paper 2] - 1.0 / 3)} {
        set paper [list $enc $area $ratio]
    }
}
close $channel
if {![llength $points]} {
    puts stderr "plot: $pareto holds no row of the trade"
    exit 1
}

set data [file rootname $png].dat
set channel [open $data w]
puts $channel [join $points \n]
puts $channel "\n"
puts $channel [join $paper]
close $channel

set commands [list \
    "set terminal pngcairo size 800,560 font 'Sans,11'" \
    "set output '$png'" \
    "set xlabel 'worst ENC over the corners (e)'" \
    "set ylabel 'estimated area (um^2)'" \
    "set title 'Ci/Cdet trade of the FCICON core' noenhanced" \
    "set grid" \
    "plot '$data' index 0 using 1:2 with linespoints linewidth 2 title 'Ci/Cdet 0.05 to 0.5', \
          '' index 0 using 1:2:3 with labels offset 1.5,0.8 notitle, \
          '' index 1 using 1:2 with points pointtype 7 pointsize 2 title \"computed row nearest to the paper's 1/3\""]
if {[catch {exec -ignorestderr gnuplot << [join $commands \n]} message]} {
    puts stderr "plot: gnuplot failed: $message"
    exit 1
}
file delete $data
