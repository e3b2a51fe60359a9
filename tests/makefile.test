# Magic start-up file on the layout command line

# The dry run is forced with -B, so that it prints the magic command even
# when the GDS is up to date, and it builds nothing. The make variables of a
# calling make are dropped, since they can carry PDK_ROOT themselves.
proc layout_rcfile {environment args} {
    set output [exec env -u PDK_ROOT -u MAKEFLAGS -u MFLAGS -u MAKELEVEL {*}$environment \
        make --no-print-directory -n -B -C $::root layout {*}$args]
    if {![regexp -- {-rcfile (\S+)} $output -> path]} {
        error "no -rcfile on the layout command line of make -n"
    }
    return $path
}

test makefile-kit-default {without PDK_ROOT the layout reads the start-up file under /opt/pdk} -body {
    layout_rcfile {}
} -result /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc

test makefile-kit-environment {PDK_ROOT from the environment moves the start-up file} -body {
    layout_rcfile {PDK_ROOT=/tmp/nokit}
} -result /tmp/nokit/sky130A/libs.tech/magic/sky130A.magicrc

test makefile-kit-command-line {PDK_ROOT on the make command line moves the start-up file} -body {
    layout_rcfile {} PDK_ROOT=/tmp/nokit
} -result /tmp/nokit/sky130A/libs.tech/magic/sky130A.magicrc
