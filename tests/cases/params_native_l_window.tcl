# Written as a case of the parameter reader's tests: native devices at both edges of their length window.
#      name  type               width  length  fingers  units
device Mni   nfet_03v3_nvt      20     0.5     2        1
device Mr2   nfet_03v3_nvt      20     0.9     1        1
