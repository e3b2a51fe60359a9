# Runs the layout script named by LAYOUT_SCRIPT in Magic without a window and
# leaves with status 1 on any error, since Magic itself would wait at its
# prompt or exit with status 0.

if {![info exists ::env(LAYOUT_SCRIPT)]} {
    puts stderr "layout: LAYOUT_SCRIPT is not set"
    exit 1
}
if {[catch {uplevel #0 [list source $::env(LAYOUT_SCRIPT)]} message]} {
    puts stderr "layout: $::env(LAYOUT_SCRIPT) failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
