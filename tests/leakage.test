source [file join $root tests decks.tcl]
source [file join $root benches leakage_margin.tcl]

set leakage_build [file join $root build tests leakage]

# The leakage deck on the synthetic channel with its lines changed by map.
# Returns the folder, whose sweeps the margins read, and the figures.
proc synthetic_run {name {map {}}} {
    set folder [file join $::leakage_build $name]
    return [list $folder [deck_run $folder leakage [case leakage_channel.spice] [list deck_map $map]]]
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
