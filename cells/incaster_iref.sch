v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos mirror} 0 -420 0 0 0.3 0.3 {}
T {beta multiplier core} 0 -120 0 0 0.3 0.3 {}
T {power-down switches} 1000 -460 0 0 0.3 0.3 {}
T {enable inverter} 1400 -480 0 0 0.3 0.3 {}
T {start-up} 1200 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=IB_VGA}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=IB_BAL}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=IB_OUT}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
L=1
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {l of 1 keeps the pbias load low. Eight copies run the core at 80 uA a side, so the pair matches at the same pbias} 40 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2
L=1
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=VDD}
T {eight copies as MP1} 240 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MVGA
L=1
W=20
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
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l11 lab=IB_VGA}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
T {twice the core current} 440 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MBAL
L=1
W=20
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
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l15 lab=IB_BAL}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MOUT
L=1
W=37.3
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
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=ptat}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=IB_OUT}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=VDD}
T {mirrors the ptat diode, 37.3/40 sets the output device to 5.5 mA at tt} 840 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=1
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
T {eight copies at eight times the current keep nbias, so MW and MDONE see their old gate voltage} 40 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2
L=1
W=32
nf=8
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l27 lab=res_top}
C {devices/lab_pin.sym} 220 0 0 0 {name=l28 lab=VSS}
T {k of 8 holds the loop gain down, eight copies at MN1's density} 240 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_generic_nd.sym} 200 200 0 0 {name=R1
W=1
L=85
model=res_generic_nd
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 200 170 0 0 {name=l29 lab=res_top}
C {devices/lab_pin.sym} 200 230 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l31 lab=VSS}
T {n+ diffusion, its tc holds the current flat. Eight in parallel for the core's 80 uA, each 1 um wide, because a wider body moves differently over the corners} 220 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MINP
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
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l33 lab=EN}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l35 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MINN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l36 lab=en_b}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l37 lab=EN}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l39 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPDP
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
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l41 lab=EN}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l43 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MPDN
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l45 lab=en_b}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l47 lab=VSS}
T {slow pull-down limits the dip on res_top} 960 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MPDR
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
C {devices/lab_pin.sym} 820 20 0 0 {name=l68 lab=res_top}
C {devices/lab_pin.sym} 780 50 0 0 {name=l69 lab=en_b}
C {devices/lab_pin.sym} 820 80 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 820 50 0 0 {name=l71 lab=VSS}
T {holds res_top at power-down, because the gate coupling of MN2
otherwise drives it about 0.1 V below VSS, where the junction
model of the diffusion resistor stalls the transient step} 700 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPRE
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l49 lab=EN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l50 lab=kick}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l51 lab=VDD}
T {precharges kick while disabled} 1240 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MDONE
L=0.5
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
C {devices/lab_pin.sym} 1220 120 0 0 {name=l52 lab=kick}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l55 lab=VSS}
T {discharges kick once the core conducts, wide enough to sink the keeper at ff, 1.98 V, -40 C} 1240 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MKICK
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l57 lab=kick}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l58 lab=kick_source}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l59 lab=VSS}
T {pulls pbias down until kick falls} 1540 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MKEN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1520 120 0 0 {name=l60 lab=kick_source}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l61 lab=EN}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l63 lab=VSS}
T {opens the kick path in power-down} 1540 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MKEEP
L=8
W=0.42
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lkeep1 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lkeep2 lab=en_b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lkeep3 lab=kick}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lkeep4 lab=VDD}
T {about 1 uA holds kick up while the core is off, so a dc solution at zero current restarts} 1760 60 0 0 0.2 0.2 {}

T {ptat branch} 0 380 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MW
L=0.25
W=64
nf=16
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l101 lab=ptat}
C {devices/lab_pin.sym} -20 500 0 0 {name=l102 lab=nbias}
C {devices/lab_pin.sym} 20 530 0 0 {name=l103 lab=ptat_source}
C {devices/lab_pin.sym} 20 500 0 0 {name=l104 lab=VSS}
T {l of 0.25, whose threshold falls less with temperature than that of MN1,
gives the drop across RW its positive slope. four copies at four times the
branch current cut its share of IB_OUT's mismatch} 40 550 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RW
W=1
L=36
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 670 0 0 {name=l105 lab=ptat_source}
C {devices/lab_pin.sym} 0 730 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l107 lab=VSS}
T {high-resistance poly, whose low tc keeps the slope. Four in parallel for the fourfold branch current} 20 740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPW
L=1
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 380 500 0 0 {name=l109 lab=ptat}
C {devices/lab_pin.sym} 420 530 0 0 {name=l110 lab=ptat}
C {devices/lab_pin.sym} 420 500 0 0 {name=l111 lab=VDD}
T {ptat diode, l of 1 like the reference mirror. Four copies, so MOUT copies it at about 1:1 and matches it} 440 550 0 0 0.2 0.2 {}

T {supply branch} 800 380 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MSD
L=4
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 780 500 0 0 {name=l113 lab=supply_diode}
C {devices/lab_pin.sym} 820 530 0 0 {name=l114 lab=supply_diode}
C {devices/lab_pin.sym} 820 500 0 0 {name=l115 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MSK
L=4
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 980 500 0 0 {name=l117 lab=supply_diode}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l118 lab=ptat}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l119 lab=VDD}
T {about 16 uA that rises with VDD is taken out of the ptat diode,
so IB_OUT falls with the supply and offsets the core mirrors, which rise.
l of 4 keeps the copy from following VDD itself, and four copies of 4/4 hold its mismatch} 840 550 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RS
W=1
L=320
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 800 670 0 0 {name=l120 lab=supply_diode}
C {devices/lab_pin.sym} 800 730 0 0 {name=l121 lab=supply_switch}
C {devices/lab_pin.sym} 780 700 0 0 {name=l122 lab=VSS}
T {four in parallel of 320 squares set the supply branch current} 820 740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MSW
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 870 0 0 {name=l123 lab=supply_switch}
C {devices/lab_pin.sym} 780 900 0 0 {name=l124 lab=EN}
C {devices/lab_pin.sym} 820 930 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 0 {name=l126 lab=VSS}
T {opens the supply branch in power-down, four copies so its drop follows RS} 840 950 0 0 0.2 0.2 {}
