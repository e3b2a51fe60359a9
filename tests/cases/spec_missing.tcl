# Written as a test case: tshape missing.
quantity cdet   5 pF
quantity cload  0.5 pF
quantity qmip   4 fC
quantity qfull  400 fC
quantity te     7 ns
quantity th     20 ns

corner tt      tt  27 degC  1.5 V
corner ss_cold ss  -40 degC 1.4 V
corner ss_hot  ss  85 degC  1.4 V
corner ff_hot  ff  85 degC  1.6 V
corner ff_cold ff  -40 degC 1.6 V
