v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series} 160 -120 0 0 0.3 0.3 {}
T {shunt, with the 0.25 pF pad} 360 -120 0 0 0.3 0.3 {}
T {drain sees about 440 ohm through the 14 nH feed, with the cascode divider at RFD} 240 -70 0 0 0.2 0.2 {}
T {solved with both bond wires and pads, and with the drawn cell's fringe and bottom-plate capacitance} 440 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RFD}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.55 L=22.55 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=RFD}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=RFOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.05 L=22.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=RFOUT}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=VSS}
