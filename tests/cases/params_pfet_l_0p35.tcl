# Written as a case of the parameter reader's tests: a pfet at the edge of its length window.
#      name  type               width  length  fingers  units
device Mp1   pfet_01v8_lvt      8      0.35    1        1
