v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverters} -40 -120 0 0 0.3 0.3 {}
T {balun bias} 360 -120 0 0 0.3 0.3 {}
T {balun} 760 -120 0 0 0.3 0.3 {}
T {coupling and gate bias} 1560 -120 0 0 0.3 0.3 {}
T {output bias} 1960 -120 0 0 0.3 0.3 {}
T {replica} 2360 -120 0 0 0.3 0.3 {}
T {cascode gate} 2760 -120 0 0 0.3 0.3 {}
T {output stage and termination} 3160 -120 0 0 0.3 0.3 {}
T {wide so the switch drain stays near VDD at the crest} 3240 180 0 0 0.2 0.2 {}
T {0.7 mA a side from 20 uA} 440 380 0 0 0.2 0.2 {}
T {degeneration keeps the pair linear at 0.2 V peak; 4/0.8 rather than 2/0.4, because a body under 0.35 um breaks the poly resistor rules} 840 380 0 0 0.2 0.2 {}
T {lvt holds saturation at the crest at ss_cold} 840 580 0 0 0.2 0.2 {}
T {20 fingers, equal to the diode. The offset sink alone sets the output below the diode node} 1240 60 0 0 0.2 0.2 {}
T {node pole above 1.3 GHz at ss_hot} 1240 180 0 0 0.2 0.2 {}
T {35 ns gate settling with the coupling capacitor} 1640 -20 0 0 0.2 0.2 {}
T {220 uA for the two replica units, 8/2 units at the old current density for matching} 2040 580 0 0 0.2 0.2 {}
T {two unit copies of the output device at its 110 uA a finger, one on each side of it, which halves the replica's share of the output current's mismatch} 2440 380 0 0 0.2 0.2 {}
T {about 0.99 VDD at DC, open in power-down. The wide switch and the wide top resistor keep the gate near VDD, so the cascode takes less of the drain's crest into VSWR 3 at ss, 1.98 V and -40 C} 2840 -20 0 0 0.2 0.2 {}
T {fifty copies match the replica} 2840 580 0 0 0.2 0.2 {}
T {about 1.05 kohm, 440 ohm with the coil loss, solved with C1 and C2 for output power at ss_hot and return loss at both band edges, no DC current} 3240 380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=EN_BAL}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=EN_OUT}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=IB_BAL}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=IB_OUT}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=INP}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=INN}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=RFD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Minv_bal_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN_BAL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=EN_BAL_N}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Minv_bal_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=EN_BAL_N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=EN_BAL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Minv_out_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=EN_OUT}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=EN_OUT_N}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Minv_out_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=EN_OUT_N}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=EN_OUT}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mbias_bal
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=IB_BAL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=IB_BAL}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Moff_bal
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=IB_BAL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=EN_BAL_N}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mtail_p
L=1
W=4
nf=1
mult=35
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l25 lab=TAIL_P}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 lab=IB_BAL}
C {devices/lab_pin.sym} 420 430 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mtail_n
L=1
W=4
nf=1
mult=35
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 1 {name=l29 lab=TAIL_N}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 lab=IB_BAL}
C {devices/lab_pin.sym} 420 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mpair_p
L=0.15
W=56
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=MIRROR}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=INP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=TAIL_P}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mpair_n
L=0.15
W=56
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 lab=BALUN_OUT}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 820 230 0 1 {name=l39 lab=TAIL_N}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=Rdegen
L=0.8
W=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l41 lab=TAIL_P}
C {devices/lab_pin.sym} 800 430 0 1 {name=l42 lab=TAIL_N}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=Mmirror_diode
L=0.35
W=80
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l45 lab=MIRROR}
C {devices/lab_pin.sym} 820 630 0 1 {name=l46 lab=MIRROR}
C {devices/lab_pin.sym} 820 600 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mmirror_out
L=0.35
W=80
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l49 lab=MIRROR}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l50 lab=BALUN_OUT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=Rload
L=2.7
W=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l52 lab=BALUN_OUT}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l53 lab=MIRROR}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=VSS}
T {balun offset} 360 730 0 0 0.3 0.3 {}
T {sinks current from the balun output only where the lvt threshold is low (fs and ff, hot)} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Moffset_ref
L=1
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 20 930 0 1 {name=l202 lab=OFFSET_GATE}
C {devices/lab_pin.sym} 20 900 0 1 {name=l203 lab=VSS}
T {lvt at 20 uA, about 0.8 V, so the sense current passes the knee near 0.65 V of mirror gate-source voltage. 3.5 um rather than 4 for more offset at ff, 1.62 V, 85 C with low passives, where the knee units run high} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Moffset_bias
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l204 lab=OFFSET_GATE}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l205 lab=IB_BAL}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l207 lab=VSS}
T {one tail unit, 20 uA} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Moffset_pullup
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 380 900 0 0 {name=l209 lab=EN_BAL}
C {devices/lab_pin.sym} 420 930 0 1 {name=l210 lab=OFFSET_GATE}
C {devices/lab_pin.sym} 420 900 0 1 {name=l211 lab=VDD}
T {minimum size, holds the sense gate at VDD in power-down} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=Moffset_sense
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l212 lab=OFFSET_SOURCE}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l213 lab=OFFSET_GATE}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l214 lab=OFFSET_DRAIN}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l215 lab=VDD}
T {one 4 um finger at the mirror's length, so its threshold follows the mirror's} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Moffset_knee
L=1
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 870 0 1 {name=l216 lab=OFFSET_DRAIN}
C {devices/lab_pin.sym} 780 900 0 0 {name=l217 lab=IB_BAL}
C {devices/lab_pin.sym} 820 930 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l219 lab=VSS}
T {four tail units, 80 uA. Only sense current above them reaches the diode, so the offset is near zero at tt, ss_hot and sf, -40 C} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=Moffset_diode
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l220 lab=OFFSET_DRAIN}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l221 lab=OFFSET_DRAIN}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l223 lab=VSS}
T {small, so the sink's fingers add little capacitance to the balun output} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Moffset_sink
L=0.5
W=16
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l224 lab=BALUN_OUT}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l225 lab=OFFSET_DRAIN}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l227 lab=VSS}
T {sixteen diode copies, about 0.13 V at fs and 85 C across half of Rload} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Moffset_switch
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l228 lab=VDD}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l229 lab=EN_BAL_N}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l230 lab=OFFSET_SOURCE}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l231 lab=VDD}
T {opens the sense source in power-down, because the lvt sense device leaks about 0.8 uA at ff_hot with its gate at VDD and the sink would multiply it. Wide, so that its drop moves the knee by under 10 mV} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Moffset_pulldown
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l232 lab=OFFSET_DRAIN}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l233 lab=EN_BAL_N}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l235 lab=VSS}
T {minimum size, holds the sink off in power-down, where the open switch still leaks a few nA into the diode} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Ccouple model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l57 lab=BALUN_OUT}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l58 lab=GATE}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=Rgate
L=9.7
W=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l59 lab=REPLICA_GATE}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l60 lab=GATE}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=Mbias_out
L=4
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l64 lab=IB_OUT}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l65 lab=IB_OUT}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l67 lab=VSS}
T {two 8/4 units, a quarter of the 4/1's mismatch} 1640 450 0 0 0.2 0.2 {}
T {output bias mirrors follow EN_BAL, so they settle with the balun before PA_EN rises} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Moff_out
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l68 lab=IB_OUT}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l69 lab=EN_BAL_N}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mbias_sink
L=4
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l72 lab=PBIAS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l73 lab=IB_OUT}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l75 lab=VSS}
T {two 8/4 units as Mbias_out} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=Mpbias_diode
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l77 lab=PBIAS}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l78 lab=PBIAS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l79 lab=VDD}
T {8/2 units, 10 uA each as before} 2040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=Moff_pbias
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l81 lab=EN_BAL}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l82 lab=PBIAS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mreplica_source
L=2
W=8
nf=1
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l85 lab=PBIAS}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l86 lab=REPLICA_GATE}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l87 lab=VDD}
T {4 um, because it sinks the replica source's 220 uA while PA_EN is low and the bias is up, and must keep the output device off} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Moff_gate
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l88 lab=REPLICA_GATE}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l89 lab=EN_OUT_N}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=Mreplica_cascode
L=0.15
W=3
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l92 lab=REPLICA_GATE}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l93 lab=CASCODE_BIAS}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l94 lab=REPLICA_DRAIN}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l95 lab=VSS}
T {a unit for each replica unit, so each keeps its drain voltage} 2440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=Mreplica
L=0.15
W=3
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l96 lab=REPLICA_DRAIN}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l97 lab=REPLICA_GATE}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=Mdivider_switch
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l101 lab=EN_OUT_N}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l102 lab=DIVIDER_TOP}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=Rcascode_top
L=1
W=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l104 lab=DIVIDER_TOP}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l105 lab=CASCODE_BIAS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=Rcascode_bottom
L=71
W=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 170 0 1 {name=l107 lab=CASCODE_BIAS}
C {devices/lab_pin.sym} 2800 230 0 1 {name=l108 lab=TERM_TAP}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=Rcascode_tap
L=9
W=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l129 lab=TERM_TAP}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l131 lab=VSS}
T {tap about 0.2 V for the termination switch gate} 2480 250 0 0 0.2 0.2 {}
T {the gate follows about 0.3 of the drain swing through Ccascode_feed, so the output device and the cascode share the crest. The two capacitors total 0.91 pF, which C1 and C2 absorb} 2840 440 0 0 0.2 0.2 {}
T {3.6 pF loses under 1 dB into the 0.19 pF gate} 1240 640 0 0 0.2 0.2 {}
T {minimum size, the gate node needs no speed} 3640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=Ccascode model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l110 lab=CASCODE_GATE}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=Mout
L=0.15
W=3
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l112 lab=OUT_DRAIN}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l113 lab=GATE}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=Mcascode
L=0.15
W=3
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l116 lab=RFD}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l117 lab=CASCODE_GATE}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l118 lab=OUT_DRAIN}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=Mterm_switch
L=0.15
W=240
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l121 lab=TERM_GATE}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l122 lab=TERM_TOP}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 3200 400 0 0 {name=Rterm
L=12
W=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3200 370 0 1 {name=l124 lab=TERM_TOP}
C {devices/lab_pin.sym} 3200 430 0 1 {name=l125 lab=RFD}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=Mterm_pass
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l132 lab=TERM_GATE}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l133 lab=EN_OUT}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l134 lab=TERM_TAP}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=Mterm_pullup
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l137 lab=EN_OUT}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l138 lab=TERM_GATE}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l139 lab=VDD}
T {switch gate low at the tap, not at VSS, so its oxide stays under 1.98 V at the drain crest} 3560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=Rcascode_feed
L=30
W=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l140 lab=CASCODE_BIAS}
C {devices/lab_pin.sym} 2600 430 0 1 {name=l141 lab=CASCODE_GATE}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l142 lab=VSS}
T {20 kohm isolates the divider and the replica cascode from the RF on the gate, 18 ns with the capacitors} 2480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=Ccascode_feed model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l143 lab=RFD}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l144 lab=CASCODE_GATE}
T {lvt cascode lifts its source, which takes about 0.1 V off its drain-source crest} 3240 60 0 0 0.2 0.2 {}
