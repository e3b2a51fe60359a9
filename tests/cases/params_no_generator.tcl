# The core's layout parameters, with no generator named in this line.
#      name  type               width  length  fingers  units
device Mn1   nfet_01v8_lvt      6      2       1        14
