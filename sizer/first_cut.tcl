# Written as the FCICON first cut of the plan's section First cut, with the
# source resistors, low-voltage mirror inputs and cascode gate bypass of the
# review's R22. The sizer's trade starts from it and writes the chosen point.
# The source resistors and Ra, Rb and Rd are res_high_po, whose model is
# linear and noisy. The voltage term of the res_xhigh_po model turns negative
# at some tens of volts, which let the DC solver settle on false points, and
# ngspice gives its body no thermal noise.
# Widths and lengths in um. The fingers of a resistor are its segments, an even count.
#      name  type               width  length  fingers  units
device Mni   nfet_03v3_nvt      60     0.5     10       1
device Mpi   pfet_01v8_lvt      120    0.35    20       1
device Mp1   pfet_01v8_lvt      32     2       4        7
device Rp1   res_high_po_0p35   0.35   21.6    4        7
device Mn1   nfet_01v8_lvt      12     2       2        7
device Rn1   res_high_po_0p35   0.35   21.6    4        7
device Mpc   pfet_01v8_lvt      48     0.35    8        1
device Mnc   nfet_01v8_lvt      48     0.5     8        1
device Mn2   nfet_01v8_lvt      6      2       1        4
device Rn2   res_high_po_0p35   0.35   20.0     4        4
device Mn3   nfet_01v8_lvt      6      2       1        4
device Rn3   res_high_po_0p35   0.35   20.0     4        4
device Mn4   nfet_01v8_lvt      6      2       1        1
device Rn4   res_high_po_0p35   0.35   20.0     4        1
device Mln   nfet_01v8_lvt      24     0.5     4        1
device Mb17  pfet_01v8_lvt      16     2       2        1
device Rb17  res_high_po_0p35   0.35   43.2    4        1
device Mp2   pfet_01v8_lvt      8      1       1        4
device Rp2   res_high_po_0p35   0.35   16.5     4        4
device Mp3   pfet_01v8_lvt      8      1       1        4
device Rp3   res_high_po_0p35   0.35   16.5     4        4
device Mp4   pfet_01v8_lvt      8      1       1        1
device Rp4   res_high_po_0p35   0.35   16.5     4        1
device Mlp   pfet_01v8_lvt      24     0.35    4        1
device Mb18  nfet_01v8_lvt      6      2       1        1
device Rb18  res_high_po_0p35   0.35   43.2    4        1
device Mr1   nfet_01v8_lvt      16     2       2        1
device Rr    res_xhigh_po_0p35  0.35   12      2        1
device Mr2   nfet_03v3_nvt      20     0.9     2        1
device Mr3   pfet_01v8_lvt      20     1       2        1
device Mr4   pfet_01v8_lvt      20     1       2        1
device Cr    pfet_01v8_lvt      24     5       2        1
device Ms1a  pfet_01v8_lvt      0.42   8       1        1
device Ms1b  pfet_01v8_lvt      0.42   8       1        1
device Ms2   nfet_01v8_lvt      6      2       1        1
device Ms3   nfet_01v8_lvt      1      1       1        1
device Mb1   pfet_01v8_lvt      40     1       4        1
device Mb2   nfet_01v8_lvt      12     2       2        1
device Rb2   res_high_po_0p35   0.35   21.6    4        1
device Mb3   nfet_01v8_lvt      12     2       2        1
device Rb3   res_high_po_0p35   0.35   21.6    4        1
device Mb4   pfet_01v8_lvt      32     2       4        1
device Rb4   res_high_po_0p35   0.35   21.6    4        1
device Rf1   res_xhigh_po_0p35  0.35   200     10       1
device Cf1   nfet_01v8_lvt      24     5       2        1
device Rf2   res_xhigh_po_0p35  0.35   200     10       1
device Cf2   pfet_01v8_lvt      24     5       2        1
device Mb10  pfet_01v8_lvt      20     1       2        1
device Mb11  nfet_01v8_lvt      6      2       1        1
device Mb13  nfet_01v8_lvt      6      2       1        1
device Mb15  pfet_01v8_lvt      16     2       2        1
device Mrn   nfet_03v3_nvt      12     0.5     2        1
device Mrp   pfet_01v8_lvt      24     0.35    4        1
device Mb5   pfet_01v8_lvt      16     2       2        2
device Mrk   pfet_01v8_lvt      6      0.35    1        1
device Mb19  nfet_01v8_lvt      6      2       1        1
device Mb6   nfet_01v8_lvt      6      2       1        1
device Mf    nfet_03v3_nvt      4      0.5     1        1
device Mb7   nfet_01v8_lvt      6      2       1        1
device Mb8   pfet_01v8_lvt      16     2       2        1
device Md    nfet_01v8_lvt      20     1       2        1
device Rd    res_high_po_0p35   0.35   24      4        1
device Rf3   res_xhigh_po_0p35  0.35   200     10       1
device Cf3   cap_mim_m3_1       25     25      1        1
device Rf4   res_xhigh_po_0p35  0.35   200     10       1
device Cf4   cap_mim_m3_1       25     25      1        1
device Mb9   pfet_01v8_lvt      6      0.35    1        1
device Rb9   res_high_po_0p35   0.35   43.2    4        1
device Ra    res_high_po_0p35   0.35   22.3    6        1
device Rc    res_high_po_0p35   0.35   32      4        1
device Mb12  nfet_01v8_lvt      6      2       1        1
device Rb12  res_high_po_0p35   0.35   43.2    4        1
device Mb14  nfet_01v8_lvt      6      0.5     1        1
device Rb14  res_high_po_0p35   0.35   43.2    4        1
device Rb    res_high_po_0p35   0.35   60      6        1
device Mb16  pfet_01v8_lvt      16     2       2        1
device Rb16  res_high_po_0p35   0.35   43.2    4        1
device Cpc   pfet_01v8_lvt      24     5       2        1
device Cnc   nfet_01v8_lvt      24     5       2        1
