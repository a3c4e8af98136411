v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply decoupling} 0 -120 0 0 0.3 0.3 {}
T {about 90 pF, its resonance with the bond wires near 610 MHz} 60 60 0 0 0.2 0.2 {}
T {narrow 7/8 fingers strapped at both gate ends, so the gate poly adds only about 0.02 ohm} 60 80 0 0 0.2 0.2 {}
T {2 ohm damps that resonance to a Q near 1.4, 180 um wide so that its unextracted contact heads add only about 0.2 to 0.5 ohm} 260 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 200 -30 0 0 {name=Rdamp
L=7.5
W=180
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 0 0 1 {name=l2 lab=DECAP_GATE}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mdecap
L=8
W=7
nf=1
mult=200
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=DECAP_GATE}
C {devices/lab_pin.sym} 20 70 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
