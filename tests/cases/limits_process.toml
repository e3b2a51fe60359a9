# Limits with a corner of a process that the kit does not have.
kind = "analog"

[[corner]]
name = "slow"
process = "xx"
vdd = 1.4
temp = -40
res = "high"
cap = "high"
params = {cdet = 5e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}
