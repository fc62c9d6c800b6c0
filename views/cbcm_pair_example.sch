v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1 is 20.0 fF at tt in the kit's combined models,
2 fF/um2 x (3.01 + 0.15) um x (3.015 + 0.15) um.
The C= figure of the kit symbol comes from an older
area and perimeter formula and reads 20.4 fF.} -160 220 0 0 0.2 0.2 {}
T {PHP_L and PHN_L are input pins of the symbol, so their nets
are driven from input ports to pass the netlister's driver check.} -160 300 0 0 0.2 0.2 {}
C {cbcm_pair.sym} 0 0 0 0 {name=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 60 0 0 {name=C1 model=cap_mim_m3_1 W=3.01 L=3.015 MF=1 spiceprefix=X}
C {lab_pin.sym} -60 -140 1 0 {name=l1 lab=VDD_REF}
C {lab_pin.sym} -20 -140 1 0 {name=l2 lab=VDD_DUT}
C {lab_pin.sym} 20 -140 1 0 {name=l3 lab=VDDH}
C {lab_pin.sym} 60 -140 1 0 {name=l4 lab=VDDL}
C {lab_pin.sym} 0 140 3 0 {name=l5 lab=VSS}
C {ipin.sym} -140 20 0 0 {name=p1 lab=PHP_L}
C {ipin.sym} -140 60 0 0 {name=p2 lab=PHN_L}
C {lab_pin.sym} 140 20 2 0 {name=l6 lab=DUT}
C {lab_pin.sym} 140 60 2 0 {name=l7 lab=REF}
C {lab_pin.sym} 320 30 1 0 {name=l8 lab=DUT}
C {lab_pin.sym} 320 90 3 0 {name=l9 lab=VSS}
