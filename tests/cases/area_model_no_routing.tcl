# Written as a test case of the area model in the form that sizer/area_fit.tcl generates: the routing factor is missing.
box nfet_01v8_lvt mos width 0.5 0.3 1 height 1 1
box res_high_po_0p35 resistor width 0 1 height 1 1
box cap_mim_m3_1 mim width 2 1 height 1 1
