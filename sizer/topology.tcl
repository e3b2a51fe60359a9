# Topology of the FCICON core as the netlist writer draws it: section
# comments with an empty net list, then devices and unit arrays by their
# parameter-file entry and nets in the kit's terminal order. Sizes come from
# the sizing, never from here.
#
# A degenerated entry is a unit array whose every unit has its own source
# resistor. Its third net is the rail that the resistors reach, and the
# resistor's entry in the sizing is the device's name with R for M.

namespace eval topology {}

set topology::fcicon {
    comment {input pair, common gate} {}
    device Mni {a vgn in vss}
    device Mpi {b vgp in in}
    comment {current sources, each unit with its own source resistor} {}
    degenerated Mp1 {a p1_gate vdd vdd}
    degenerated Mn1 {b n1_gate vss vss}
    comment {folded cascodes} {}
    device Mpc {n2 pc_gate a vdd}
    device Mnc {p2 nc_gate b vss}
    comment {nmos mirror, branch a 4 units, branch b 1 unit} {}
    degenerated Mn2 {n2 n2_gate vss vss}
    degenerated Mn3 {outa n2_gate vss vss}
    degenerated Mn4 {outb n2_gate vss vss}
    comment {low-voltage input of the nmos mirror} {}
    comment {Mln holds n2 one Vgs below the gate of Mnc and hands Mb17's current} {}
    comment {to the mirror gate, so n2 no longer needs a Vgs plus the degeneration.} {}
    device Mln {n2_gate nc_gate n2 vss}
    degenerated Mb17 {n2_gate p1_gate vdd vdd}
    comment {pmos mirror, branch a 4 units, branch b 1 unit} {}
    degenerated Mp2 {p2 p2_gate vdd vdd}
    degenerated Mp3 {outa p2_gate vdd vdd}
    degenerated Mp4 {outb p2_gate vdd vdd}
    comment {low-voltage input of the pmos mirror} {}
    device Mlp {p2_gate pc_high p2 vdd}
    degenerated Mb18 {p2_gate n1_gate vss vss}
    comment {threshold-referenced reference} {}
    comment {Mr1's Vgs across Rr sets the current; the native Mr2 closes the loop.} {}
    device Mr1 {ref_drain ref_gate vss vss}
    device Rr {ref_gate vss vss}
    device Mr2 {ref_pgate ref_drain ref_gate vss}
    device Mr3 {ref_pgate ref_pgate vdd vdd}
    device Mr4 {ref_drain ref_pgate vdd vdd}
    comment {reference loop compensation} {}
    comment {Without this cap the loop of Mr1 and Mr2 oscillated near 50 MHz at ff_cold.} {}
    device Cr {vdd ref_drain vdd vdd}
    comment {start-up} {}
    comment {The long pair Ms1a and Ms1b pulls start high until the reference runs and Ms2 wins.} {}
    device Ms1a {start vss start_mid vdd}
    device Ms1b {start_mid vss vdd vdd}
    device Ms2 {start nplain vss vss}
    device Ms3 {ref_pgate start vss vss}
    comment {degenerated bias lines of the current sources} {}
    device Mb1 {nbias ref_pgate vdd vdd}
    degenerated Mb2 {nbias nbias vss vss}
    degenerated Mb3 {pbias nbias vss vss}
    degenerated Mb4 {pbias pbias vdd vdd}
    comment {gate filters of the current sources} {}
    device Rf1 {nbias n1_gate vss}
    device Cf1 {vss n1_gate vss vss}
    device Rf2 {pbias p1_gate vss}
    device Cf2 {vdd p1_gate vdd vdd}
    comment {filter bypass while the preset holds} {}
    device Mw1 {nbias preset_n n1_gate vdd}
    device Mw2 {pbias preset p1_gate vss}
    comment {plain bias lines of the replica and the start-up} {}
    comment {Their noise is filtered before it reaches the pair's gates, so they need no} {}
    comment {source resistors, which would cost the replica's sinks their compliance.} {}
    device Mb10 {nplain ref_pgate vdd vdd}
    device Mb11 {nplain nplain vss vss}
    device Mb13 {pplain nplain vss vss}
    device Mb15 {pplain pplain vdd vdd}
    comment {replica of the input pair} {}
    comment {Mrk holds the native's drain at the level of node a, as Mpc does for Mni,} {}
    comment {so that the replica and the pair see the same drain voltage at every corner.} {}
    device Mrn {rep_drain gn_drive mid vss}
    device Mrp {gp_drive gp_drive mid mid}
    units Mb5 {rep_drain pplain vdd vdd}
    device Mrk {gn_drive pc_gate rep_drain vdd}
    device Mb19 {gn_drive nplain vss vss}
    device Mb6 {gp_drive nplain vss vss}
    comment {middle node follower} {}
    device Mf {vdd mid_set mid vss}
    device Mb7 {mid nplain vss vss}
    device Mb8 {mid_set pplain vdd vdd}
    device Md {mid_set mid_set set_low vss}
    device Rd {set_low vss vss}
    comment {replica gate filters} {}
    device Rf3 {gn_drive vgn vss}
    device Cf3 {vgn vss}
    device Rf4 {gp_drive vgp vss}
    device Cf4 {vgp vss}
    comment {gates of Mpc and Mlp, node a one resistor drop below the sources' degeneration} {}
    degenerated Mb9 {pc_diode pc_diode vdd vdd}
    comment {Mlp's gate taps Ra's chain one drop above Mpc's, so that Mlp keeps its VDS at ff_hot.} {}
    device Ra {pc_diode pc_high vss}
    device Rc {pc_high pc_gate vss}
    degenerated Mb12 {pc_gate n1_gate vss vss}
    comment {gate of Mnc and Mln, node b one resistor drop above the sinks' degeneration} {}
    degenerated Mb14 {nc_diode nc_diode vss vss}
    device Rb {nc_gate nc_diode vss}
    degenerated Mb16 {nc_gate p1_gate vdd vdd}
    comment {leakage loop} {}
    comment {Branch b drives Rbs to vref; the slow transconductor Ma1 to Ma6 integrates} {}
    comment {outb against vref on Ci and Cj, and lcc steers the sink Mfn at the input node.} {}
    device Rbs {outb vref vss}
    device Ma1 {ota_d vref ota_tail vss}
    device Ma2 {lcc outb ota_tail vss}
    device Ma3 {ota_d ota_d vdd vdd}
    device Ma4 {lcc ota_d vdd vdd}
    comment {two long devices in series halve the tail, for a crossover below 10 kHz} {}
    device Ma5 {ota_tail nplain tail_mid vss}
    device Ma6 {tail_mid nplain vss vss}
    device Ci {lcc vss}
    device Cj {lcc vss}
    comment {integrator boost while the preset holds} {}
    device Ma7 {ota_tail nplain boost_mid vss}
    device Ma8 {boost_mid preset vss vss}
    comment {feedback: two source units on the Mp1 line against a sink that lcc steers} {}
    comment {A level shift for a steered source put its own noise on the sink's gate, inside} {}
    comment {the loop and above its crossover, so the source is fixed and only the sink moves.} {}
    degenerated Mfp {in p1_gate vdd vdd}
    degenerated Mfn {in lcc vss vss}
    comment {cascode gate bypass} {}
    comment {Noise on these gates reaches the signal through the capacitance of nodes a and b.} {}
    device Cpc {vdd pc_gate vdd vdd}
    device Cnc {vss nc_gate vss vss}
    comment {power-on preset} {}
    comment {Mt1 charges Ct from the reference. Until Ct reaches the inverter's threshold,} {}
    comment {preset shorts the gate filter resistors and lets Ma7 speed up the integrator,} {}
    comment {so that lcc reaches its zero-leakage level long before the read-back starts.} {}
    device Mt1 {timer ref_pgate vdd vdd}
    device Ct {timer vss}
    device Mi1 {preset timer vdd vdd}
    device Mi2 {preset timer vss vss}
    device Mi3 {preset_n preset vdd vdd}
    device Mi4 {preset_n preset vss vss}
}
