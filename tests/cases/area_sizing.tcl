# Written as a test case of the area model: three small devices, one of each class.
#      name  type               width  length  fingers  units
device Mn    nfet_01v8_lvt      12     2       2        3
device Rs    res_high_po_0p35   0.35   20      4        1
device Cm    cap_mim_m3_1       10     8       1        1
