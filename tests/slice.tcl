# The tt slice of the device tables, 200 mV steps at 27 and 85 C, swept once
# for the whole suite because make test runs before the full tables exist.
# A failed sweep fails every test that asks for the slice.

source [file join $root tables sweep.tcl]

if {![info exists slice_result]} {
    set slice_result {}
}

proc slice {} {
    if {$::slice_result eq ""} {
        set folder [file join $::root build tests slice_tables]
        file delete -force $folder
        if {[catch {sweep::run {tt} 1 slice $folder} message]} {
            set ::slice_result [list error "the slice sweep failed: $message"]
        } else {
            set ::slice_result [list ok $folder]
        }
    }
    lassign $::slice_result outcome value
    if {$outcome eq "error"} {
        error $value
    }
    return $value
}
