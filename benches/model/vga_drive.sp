incaster model vga drive: open-circuit output of code 8 over a staircase of input levels
* model.py writes this deck into the run folder with the kit header, the cells and the board
* pieces, and puts in the input's envelope and the run's length

* supplies through the bond wires, with the on-chip decoupling
vdd vdd 0 {vdd}
xsupply vdd_die vss_die vdd 0 board_supply
xdecap vdd_die vss_die incaster_decap
venable enable vss_die {vdd}

* reference, with the mirror inputs of the core as its other loads
xiref vdd_die vss_die enable ib_vga ib_bal ib_out incaster_iref
xload_bal ib_bal ib_bal vss_die vss_die sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_out ib_out ib_out vss_die vss_die sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib_vga ib_vga vss_die 20f
cw_ib_bal ib_bal vss_die 20f
cw_ib_out ib_out vss_die 20f

* carrier behind 100 ohm, its open-circuit envelope in differential peak volts
venvelope envelope 0 pwl($envelope)
bsourcep srcp 0 v = 0.5 * v(envelope) * sin(2 * pi * 915e6 * time)
bsourcen srcn 0 v = -0.5 * v(envelope) * sin(2 * pi * 915e6 * time)
rsrcp srcp inp 50
rsrcn srcn inn 50

* code 8
vt1 t1 vss_die {vdd}
vt2 t2 vss_die {vdd}
vt3 t3 vss_die {vdd}
vt4 t4 vss_die {vdd}
vt5 t5 vss_die {vdd}
vt6 t6 vss_die {vdd}
vt7 t7 vss_die {vdd}
vt8 t8 vss_die {vdd}

* outputs open but for the wire to the core, as in the gain runs
xvga vdd_die vss_die enable ib_vga inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 incaster_vga
cw_outp outp vss_die 8f
cw_outn outn vss_die 8f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(outp) v(outn)
tran $step $stop 0 $step
let drive = v(srcp) - v(srcn)
let output = v(outp) - v(outn)
wrdata $table drive output
.endc
.end
