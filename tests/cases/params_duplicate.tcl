# Written as a case of the parameter reader's tests: one name given twice.
#      name  type               width  length  fingers  units
device Mn1   nfet_01v8_lvt      6      2       1        14
device Mn1   nfet_01v8_lvt      4      2       1        4
