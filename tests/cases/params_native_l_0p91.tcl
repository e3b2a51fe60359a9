# Written as a case of the parameter reader's tests: a native device one step above its length window.
#      name  type               width  length  fingers  units
device Mni   nfet_03v3_nvt      20     0.91    2        1
