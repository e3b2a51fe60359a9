* FCICON core, the hand-sized first cut of the plan; the sizing tool replaces these sizes.

.subckt fcicon in outa outb vdd vss

* input pair, common gate
XMni a vgn in vss sky130_fd_pr__nfet_03v3_nvt W=60 L=0.5 nf=10
XMpi b vgp in in sky130_fd_pr__pfet_01v8_lvt W=120 L=0.35 nf=20

* current sources into A and B
XMp1 a vp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=78 L=1 nf=13
XMn1 b vn1 vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=13

* folded cascodes
XMpc n2 vpc a vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=8
XMnc p2 vnc b vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=4

* mirror inputs and output branches, a at 1:1 and b at 1:4
XMn2 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=4
XMn3 outa n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=4
XMn4 outb n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=1
XMp2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 m=4
XMp3 outa p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 m=4
XMp4 outb p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 m=1

* constant-gm reference
XMr1 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMr2 pref nref rs vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=8
XRref rs vss vss sky130_fd_pr__res_xhigh_po_0p35 L=2.8
XMr3 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1
XMr4 nref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1

* start-up
XMs1 su vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1
XMs2 su nref vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
XMs3 pref su nref vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1

* gate of Mn1
XMb1 vn1d pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1
XMb2 vn1d vn1d vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
XRf1 vn1d vn1 vss sky130_fd_pr__res_xhigh_po_0p35 L=100
XCf1 vss vn1 vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=2

* gate of Mp1
XMb3 vp1d nref vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMb4 vp1d vp1d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1
XRf2 vp1d vp1 vss sky130_fd_pr__res_xhigh_po_0p35 L=100
XCf2 vdd vp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=2

* cascode gates
XMb5 vpc nref vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1
XMb6 vpc vpc pcs vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XRc1 vdd pcs vss sky130_fd_pr__res_xhigh_po_0p35 L=16
XMb7 vnc pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1
XMb8 vnc vnc ncs vss sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.5 nf=1
XRc2 ncs vss vss sky130_fd_pr__res_xhigh_po_0p35 L=16

* replica of the input pair
XMb9 vgnx pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1
XRs1 vgnx vgnd vss sky130_fd_pr__res_xhigh_po_0p35 L=24
XMb11 vgnd nref vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1
XMrn vgnx vgnd rep vss sky130_fd_pr__nfet_03v3_nvt W=6 L=0.5 nf=1
XMrp vgpx vgpd rep rep sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2
XMb12 vgpd pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1
XRs2 vgpd vgpx vss sky130_fd_pr__res_xhigh_po_0p35 L=8
XMb10 vgpx nref vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XRd1 vdd rep vss sky130_fd_pr__res_xhigh_po_0p35 L=50
XRd2 rep vss vss sky130_fd_pr__res_xhigh_po_0p35 L=50

* replica gate filters
XRf3 vgnd vgn vss sky130_fd_pr__res_xhigh_po_0p35 L=100
XCf3 vgn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRf4 vgpd vgp vss sky130_fd_pr__res_xhigh_po_0p35 L=100
XCf4 vdd vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=4

.ends fcicon
