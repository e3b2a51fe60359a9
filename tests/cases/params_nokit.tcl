# Written as a case of the parameter reader's tests: a device of the made-up kit nokit.
#      name  type               width  length  fingers  units
device Mn1   nokit_nfet         6      2       1        14
