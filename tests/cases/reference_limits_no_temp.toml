# Limits with a corner that gives no temperature.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5

[[spec]]
name = "gain_pos"
