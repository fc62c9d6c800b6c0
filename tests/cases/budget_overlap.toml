# Rows whose points overlap on one bench, a typical-only row and a cell figure
include = "tests/cases/budget_corners.toml"

[[cell]]
name = "cbcm_pair"
layout = ""
schematic = "build/netlist/cbcm_pair.spice"
ports = "VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF"

[[bench]]
name = "offset"
deck = "build/benches/offset.sp"

[[spec]]
name = "cold_rows"
figure = "offset.zero_raw"
max = 2
at = {temp = [-40, 27], vdd = [2.97, 3.3, 3.63]}

[[spec]]
name = "hot_rows"
figure = "offset.err_10f"
max = 1
at = {temp = [27, 125], vdd = [2.97, 3.3, 3.63]}

[[spec]]
name = "typical_only"
figure = "offset.err_5f"
max = 0.5
corners = ["tt"]
reason = "a typical check only"
at = {vdd = 3.3}

[[spec]]
name = "pair_area"
figure = "cbcm_pair.area_um2"
max = 2500
