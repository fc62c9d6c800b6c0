# Test case for tests/test_datasheet.py: a small configuration in the form of signoff/gauge.toml, including its own limits.toml
include = "tests/cases/datasheet_run/limits.toml"

[[cell]]
name = "cbcm_pair"
layout = "build/layout/cbcm_pair.mag"
schematic = "build/netlist/cbcm_pair.spice"
ports = "VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF"

[[bench]]
name = "offset"
deck = "build/benches/offset.sp"
post = "python3 -m obelisk_gauge.post offset"

[[bench]]
name = "linearity"
deck = "build/benches/linearity.sp"
post = "python3 -m obelisk_gauge.post linearity"

[[bench]]
name = "mismatch"
deck = "build/benches/mismatch.sp"
post = "python3 -m obelisk_gauge.post mismatch"

[[spec]]
name = "lead_cancel_10f"
figure = "offset.lead_gap"
min = -0.2
max = 0.2
unit = "fF"
about = "lead gap at 10 fF"
at = {temp = [27], vdd = [3.3]}

[[fault]]
name = "ref_label_removed"
patch = "tests/faults/ref_label_removed.patch"
build = "make layout"
fails = "lvs"

[[fault]]
name = "nmos_widened"
patch = "tests/faults/nmos_widened.patch"
build = "make -o build/design/cbcm_pair.json netlist layout"
fails = "spec:error_10f"

[[fault]]
name = "guard_ring_removed"
patch = "tests/faults/guard_ring_removed.patch"
build = "make -o build/design/cbcm_pair.json layout"
command = "make -o build/design/cbcm_pair.json check-guard-ring"
says = "guard-ring: FAIL MND: no p-tap ring"
