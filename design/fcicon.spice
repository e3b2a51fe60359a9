* FCICON core, hand-sized first cut of the plan; the sizing tool replaces these sizes.

.subckt fcicon in outa outb vdd vss

* input pair, common gate
XMni a vgn in vss sky130_fd_pr__nfet_03v3_nvt W=60 L=0.5 nf=10
XMpi b vgp in in sky130_fd_pr__pfet_01v8_lvt W=120 L=0.35 nf=20

* current sources, 14 units each
XMp1_1 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_2 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_3 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_4 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_5 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_6 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_7 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_8 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_9 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_10 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_11 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_12 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_13 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMp1_14 a p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMn1_1 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_2 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_3 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_4 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_5 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_6 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_7 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_8 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_9 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_10 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_11 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_12 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_13 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMn1_14 b n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1

* folded cascodes
XMpc n2 pc_gate a vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=8
XMnc p2 nc_gate b vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8

* nmos mirror, branch a 4 units, branch b 1 unit
XMn2_1 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn2_2 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn2_3 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn2_4 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn3_1 outa n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn3_2 outa n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn3_3 outa n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn3_4 outa n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMn4 outb n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1

* pmos mirror, branch a 4 units, branch b 1 unit
XMp2_1 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp2_2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp2_3 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp2_4 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp3_1 outa p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp3_2 outa p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp3_3 outa p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp3_4 outa p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XMp4 outb p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2

* threshold-referenced reference
* Mr1's Vgs across Rr sets the current; the native Mr2 closes the loop.
XMr1 ref_drain ref_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2
XRr ref_gate vss vss sky130_fd_pr__res_xhigh_po_0p35 L=12
XMr2 ref_pgate ref_drain ref_gate vss sky130_fd_pr__nfet_03v3_nvt W=20 L=0.9 nf=2
XMr3 ref_pgate ref_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2
XMr4 ref_drain ref_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2

* reference loop compensation
* Without this cap the loop of Mr1 and Mr2 oscillated near 50 MHz at ff_cold.
XCr vdd ref_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=5 nf=2

* start-up
* The long pair Ms1a and Ms1b pulls start high until the reference runs and Ms2 wins.
XMs1a start vss start_mid vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
XMs1b start_mid vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
XMs2 start nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMs3 ref_pgate start vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1

* bias lines
XMb1 nbias ref_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2
XMb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMb3 pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMb4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1

* gate filters of Mp1 and Mn1
XRf1 nbias n1_gate vss sky130_fd_pr__res_xhigh_po_0p35 L=200
XCf1 vss n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=24 L=5 nf=2
XRf2 pbias p1_gate vss sky130_fd_pr__res_xhigh_po_0p35 L=200
XCf2 vdd p1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=5 nf=2

* replica of the input pair at one fifth
XMrn rep_drain gn_drive mid vss sky130_fd_pr__nfet_03v3_nvt W=12 L=0.5 nf=2
XMrp gp_drive gp_drive mid mid sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4
XMb5 rep_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMb6 gp_drive nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1

* native gate loop
* The divider drives Mrn's gate from its drain, so Mrn takes the unit current
* with its drain near node a; the divider's own 0.7 uA comes off that current.
XRs1 rep_drain gn_drive vss sky130_fd_pr__res_xhigh_po_0p35 L=70
XRs2 gn_drive vss vss sky130_fd_pr__res_xhigh_po_0p35 L=130

* middle node follower
XMf vdd mid_set mid vss sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
XMb7 mid nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMb8 mid_set pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMd mid_set mid_set set_low vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2
XRd set_low vss vss sky130_fd_pr__res_xhigh_po_0p35 L=3

* replica gate filters
XRf3 gn_drive vgn vss sky130_fd_pr__res_xhigh_po_0p35 L=200
XCf3 vgn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XRf4 gp_drive vgp vss sky130_fd_pr__res_xhigh_po_0p35 L=200
XCf4 vgp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* gate of Mpc, node a one resistor drop above an Mn2 unit
XMb9_1 pc_set pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XMb9_2 pc_set pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XRa pc_set pc_diode vss sky130_fd_pr__res_xhigh_po_0p35 L=9
XMb10 pc_diode pc_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMb11 pc_gate pc_gate pc_set vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1
XMb12 pc_gate nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1

* gate of Mnc, node b one resistor drop below an Mp2 unit
XMb13 nc_diode nc_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
XRb nc_diode nc_set vss sky130_fd_pr__res_xhigh_po_0p35 L=10
XMb14_1 nc_set nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMb14_2 nc_set nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1
XMb15 nc_gate nc_gate nc_set vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1
XMb16 nc_gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1

.ends fcicon
