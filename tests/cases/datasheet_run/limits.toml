# Test case for tests/test_datasheet.py: two corners and a few rows in the form of signoff/gauge.limits.toml, named apart from it
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[spec]]
name = "cal_error"
figure = "linearity.cal_err_pct"
max = 3
unit = "%"
about = "calibrated error, share of C"
at = {temp = [27], vdd = [3.3]}

[[spec]]
name = "fit_residual"
figure = "linearity.fit_residual"
max = 1
unit = "fF"
about = "distance from the fit"
at = {temp = [27], vdd = [3.3]}

[[spec]]
name = "error_10f"
figure = "offset.err_10f"
min = -1
max = 1
unit = "fF"
about = "error at 10 fF"
at = {temp = [27, 125], vdd = [3.3]}

[[spec]]
name = "zero_offset"
figure = "offset.zero_raw"
max = 2
unit = "fF"
about = "DUT branch alone | no DUT"
at = {temp = [27, 125], vdd = [3.3]}

[[spec]]
name = "mismatch_50f"
figure = "mismatch.err_50f"
max = 1.5
unit = "fF"
statistic = "3sigma"
samples = 3
about = "three sigma at 50 fF"

[[spec]]
name = "mismatch_50f_each"
figure = "mismatch.err_50f"
min = -1.5
max = 1.5
unit = "fF"
samples = 3
about = "every sample at 50 fF"

[[spec]]
name = "predicted_currents"
figure = "linearity.current_gap_pct"
max = 5
unit = "%"
about = "predicted I_DUT"
at = {temp = [27], vdd = [3.3]}

[[spec]]
name = "predicted_cl"
figure = "linearity.cl_gap_pct"
max = 10
unit = "%"
about = "predicted C_eff"
at = {temp = [27], vdd = [3.3]}

[[spec]]
name = "pair_area"
figure = "cbcm_pair.area_um2"
max = 2500
unit = "um2"
stretch = true
about = "area"

[[spec]]
name = "ring_error"
figure = "ring.err_pct"
max = 5
unit = "%"
stretch = true
about = "ring error"
at = {temp = [27], vdd = [3.3]}
