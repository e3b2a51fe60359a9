# Written as a test case of the size check.
device Ma   nfet_01v8_lvt      4      2       1        2
device Rb   res_xhigh_po_0p35  0.35   10      2        1
device Cc   cap_mim_m3_1       10     10      1        1
