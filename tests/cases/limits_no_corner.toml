# Limits with rows and no corner.
kind = "analog"

[[spec]]
name = "gain_pos"
min = 1.5
