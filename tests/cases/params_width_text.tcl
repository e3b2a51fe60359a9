# Written as a case of the parameter reader's tests: a width that is no number.
#      name  type               width  length  fingers  units
device Mn1   nfet_01v8_lvt      six    2       1        14
