# Written for tests/largesignal.test: the first cut's output mirrors
# with a small input pair whose operating point fits the slice tables.
#      name  type               width  length  fingers  units
device Mni   nfet_03v3_nvt      1      0.5     1        1
device Mpi   pfet_01v8_lvt      10     0.35    2        1
device Mn2   nfet_01v8_lvt      4      2       1        4
device Mn3   nfet_01v8_lvt      4      2       1        4
device Mp2   pfet_01v8_lvt      16     2       2        4
device Mp3   pfet_01v8_lvt      16     2       2        4
