# Copy of the specification's limits file with the detector capacitance doubled at every corner.
# Specification of the amplifier channel: corners, test conditions and rows.
# Test conditions reach every bench as .params of each corner: detector capacitance,
# load of the memory write bus, 1 mip, full scale, the electron and hole collection
# times of the detector current pulse, leakage and the 25 ns shaping time of the ENC weighting.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {cdet = 10e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.4
temp = -40
res = "high"
cap = "high"
params = {cdet = 10e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.4
temp = 85
res = "high"
cap = "high"
params = {cdet = 10e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.6
temp = 85
res = "low"
cap = "low"
params = {cdet = 10e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.6
temp = -40
res = "low"
cap = "low"
params = {cdet = 10e-12, cload = 0.5e-12, qmip = 4e-15, qfull = 400e-15, te = 7e-9, th = 20e-9, ileak = 10e-6, tshape = 25e-9}

[[spec]]
name = "gain_pos"
figure = "pulse.gain_pos_mv"
min = 1.5
unit = "mV"
about = "output fall below the baseline for +4 fC on the 5 pF detector (the channel inverts)"

[[spec]]
name = "gain_neg"
figure = "pulse.gain_neg_mv"
min = 1.5
unit = "mV"
about = "output rise above the baseline for -4 fC on the 5 pF detector"

[[spec]]
name = "peaking_pos"
figure = "pulse.peak_pos_ns"
max = 25
unit = "ns"
about = "start of injection to output peak, +4 fC"

[[spec]]
name = "peaking_neg"
figure = "pulse.peak_neg_ns"
max = 25
unit = "ns"
about = "start of injection to output peak, -4 fC"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 5000
unit = "e rms"
about = "equivalent noise charge, triangular weighting of 25 ns rise and fall"

[[spec]]
name = "enc_stretch"
figure = "noise.enc_e"
max = 2500
unit = "e rms"
stretch = true
about = "stretch goal for the equivalent noise charge"

[[spec]]
name = "inl"
figure = "linearity.inl_pct"
max = 1
unit = "% FS"
about = "largest deviation from the fitted line over -400 fC to +400 fC, in percent of the fitted output at 400 fC"

[[spec]]
name = "leakage"
figure = "leakage.gain_change_pct"
max = 5
unit = "%"
about = "gain change at 4 fC with 10 uA of leakage of either sign"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 20000
unit = "um2"
about = "channel area, 0.02 mm2"

[[spec]]
name = "startup"
figure = "startup.bias_error_pct"
max = 2
unit = "%"
about = "reference current 20 us after a 1 us supply ramp from 0 V, against its final value"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 150
unit = "uA"
stretch = true
about = "quiescent current from vdd, bias branch included"

[[spec]]
name = "model_ri"
figure = "ac.ri_error_pct"
max = 25
unit = "%"
about = "sizing-tool prediction of Ri against simulation"

[[spec]]
name = "model_ro"
figure = "ac.ro_error_pct"
max = 25
unit = "%"
about = "sizing-tool prediction of Ro against simulation"

[[spec]]
name = "model_gain"
figure = "pulse.gain_error_pct"
max = 25
unit = "%"
about = "sizing-tool prediction of the gain at 4 fC against simulation"

[[spec]]
name = "model_enc"
figure = "noise.enc_error_pct"
max = 25
unit = "%"
about = "sizing-tool prediction of ENC against simulation"
