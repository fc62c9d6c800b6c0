# Extraction of the open test cell, drawn apart from the product's test cells
include = "signoff/gauge.limits.toml"

[library]
mag_path = ["build/layout", "build/real_dut_open"]

[[cell]]
name = "cbcm_pair"
layout = "build/layout/cbcm_pair.mag"
schematic = "build/netlist/cbcm_pair.spice"
ports = "VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF"

[[cell]]
name = "cbcm_open"
layout = "build/real_dut_open/cbcm_open.mag"
schematic = "build/netlist/real_dut_open.spice"
ports = "VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF"

[[cell]]
name = "cbcm_open_finger"
layout = "build/real_dut_open/cbcm_open_finger.mag"
schematic = "build/netlist/real_dut_open.spice"
ports = "VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF"
