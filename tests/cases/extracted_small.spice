* small extracted netlist for the reader tests
.subckt cbcm_pair VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF
X0 DUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Cw0 DUT VSS 0.2f
Cw1 VDD_DUT DUT 5e-16
Cw2 DUT gn 30a
Cw3 REF VSS 0.2f
Cw4 REF gn 1e-17
.ends cbcm_pair
