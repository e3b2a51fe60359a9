# Limits whose two corners give different detector capacitances.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {cdet = 5e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.4
temp = -40
res = "high"
cap = "high"
params = {cdet = 10e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}
