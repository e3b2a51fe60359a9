# Limits with a corner of a process that the tables do not hold.
kind = "analog"

[[corner]]
name = "slow"
process = "xx"
vdd = 1.4
temp = -40
res = "high"
cap = "high"
