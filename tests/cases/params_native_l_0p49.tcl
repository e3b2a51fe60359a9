# Written as a case of the parameter reader's tests: a native device one step below its length window.
#      name  type               width  length  fingers  units
device Mni   nfet_03v3_nvt      20     0.49    2        1
