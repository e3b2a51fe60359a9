# Written as a case of the parameter reader's tests: a pfet one step below its length window.
#      name  type               width  length  fingers  units
device Mp1   pfet_01v8_lvt      8      0.34    1        1
