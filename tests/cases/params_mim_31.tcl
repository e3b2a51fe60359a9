# Written as a case of the parameter reader's tests: a MIM capacitor one step above its size window.
#      name  type               width  length  fingers  units
device Cf3   cap_mim_m3_1       31     25      1        1
