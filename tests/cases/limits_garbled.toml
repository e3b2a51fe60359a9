# Limits with a corner line that is no key = value pair.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd 1.5
temp = 27
