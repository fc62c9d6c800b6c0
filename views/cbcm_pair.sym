v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path cbcm_pair.sym]]/../build/netlist/cbcm_pair.spice])"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -60 -140 -60 -120 {}
L 4 -20 -140 -20 -120 {}
L 4 20 -140 20 -120 {}
L 4 60 -140 60 -120 {}
L 4 0 120 0 140 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=VDD_REF dir=inout sim_pinnumber=1}
B 5 -22.5 -142.5 -17.5 -137.5 {name=VDD_DUT dir=inout sim_pinnumber=2}
B 5 17.5 -142.5 22.5 -137.5 {name=VDDH dir=inout sim_pinnumber=3}
B 5 57.5 -142.5 62.5 -137.5 {name=VDDL dir=inout sim_pinnumber=4}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout sim_pinnumber=5}
B 5 -142.5 17.5 -137.5 22.5 {name=PHP_L dir=in sim_pinnumber=6}
B 5 -142.5 57.5 -137.5 62.5 {name=PHN_L dir=in sim_pinnumber=7}
B 5 137.5 17.5 142.5 22.5 {name=DUT dir=inout sim_pinnumber=8}
B 5 137.5 57.5 142.5 62.5 {name=REF dir=inout sim_pinnumber=9}
T {VDD_REF} -55 -115 1 0 0.2 0.2 {}
T {VDD_DUT} -15 -115 1 0 0.2 0.2 {}
T {VDDH} 25 -115 1 0 0.2 0.2 {}
T {VDDL} 65 -115 1 0 0.2 0.2 {}
T {VSS} 0 95 0 0 0.2 0.2 {hcenter=true}
T {PHP_L} -115 10 0 0 0.2 0.2 {}
T {PHN_L} -115 50 0 0 0.2 0.2 {}
T {DUT} 115 10 0 1 0.2 0.2 {}
T {REF} 115 50 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -140 0 0 0.2 0.2 {}
