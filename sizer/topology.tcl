# Topology of the FCICON core as the netlist writer draws it: section
# comments with an empty net list, then devices and unit arrays by their
# parameter-file entry and nets in the kit's terminal order. Sizes come from
# the sizing, never from here.

namespace eval topology {}

set topology::fcicon {
    comment {input pair, common gate} {}
    device Mni {a vgn in vss}
    device Mpi {b vgp in in}
    comment {current sources, 14 units each} {}
    units Mp1 {a p1_gate vdd vdd}
    units Mn1 {b n1_gate vss vss}
    comment {folded cascodes} {}
    device Mpc {n2 pc_gate a vdd}
    device Mnc {p2 nc_gate b vss}
    comment {nmos mirror, branch a 4 units, branch b 1 unit} {}
    units Mn2 {n2 n2 vss vss}
    units Mn3 {outa n2 vss vss}
    device Mn4 {outb n2 vss vss}
    comment {pmos mirror, branch a 4 units, branch b 1 unit} {}
    units Mp2 {p2 p2 vdd vdd}
    units Mp3 {outa p2 vdd vdd}
    device Mp4 {outb p2 vdd vdd}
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
    device Ms2 {start nbias vss vss}
    device Ms3 {ref_pgate start vss vss}
    comment {bias lines} {}
    device Mb1 {nbias ref_pgate vdd vdd}
    device Mb2 {nbias nbias vss vss}
    device Mb3 {pbias nbias vss vss}
    device Mb4 {pbias pbias vdd vdd}
    comment {gate filters of Mp1 and Mn1} {}
    device Rf1 {nbias n1_gate vss}
    device Cf1 {vss n1_gate vss vss}
    device Rf2 {pbias p1_gate vss}
    device Cf2 {vdd p1_gate vdd vdd}
    comment {replica of the input pair at one fifth} {}
    device Mrn {rep_drain gn_drive mid vss}
    device Mrp {gp_drive gp_drive mid mid}
    device Mb5 {rep_drain pbias vdd vdd}
    device Mb6 {gp_drive nbias vss vss}
    comment {native gate loop} {}
    comment {The divider drives Mrn's gate from its drain, so Mrn takes the unit current} {}
    comment {with its drain near node a; the divider's own 0.7 uA comes off that current.} {}
    device Rs1 {rep_drain gn_drive vss}
    device Rs2 {gn_drive vss vss}
    comment {middle node follower} {}
    device Mf {vdd mid_set mid vss}
    device Mb7 {mid nbias vss vss}
    device Mb8 {mid_set pbias vdd vdd}
    device Md {mid_set mid_set set_low vss}
    device Rd {set_low vss vss}
    comment {replica gate filters} {}
    device Rf3 {gn_drive vgn vss}
    device Cf3 {vgn vss}
    device Rf4 {gp_drive vgp vss}
    device Cf4 {vgp vss}
    comment {gate of Mpc, node a one resistor drop above an Mn2 unit} {}
    units Mb9 {pc_set pbias vdd vdd}
    device Ra {pc_set pc_diode vss}
    device Mb10 {pc_diode pc_diode vss vss}
    device Mb11 {pc_gate pc_gate pc_set vdd}
    device Mb12 {pc_gate nbias vss vss}
    comment {gate of Mnc, node b one resistor drop below an Mp2 unit} {}
    device Mb13 {nc_diode nc_diode vdd vdd}
    device Rb {nc_diode nc_set vss}
    units Mb14 {nc_set nbias vss vss}
    device Mb15 {nc_gate nc_gate nc_set vss}
    device Mb16 {nc_gate pbias vdd vdd}
}
