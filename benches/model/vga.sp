incaster model vga: open-circuit gain of every code, output impedance and output level
* model.py writes this deck into the run folder with the kit header, the cells and the board
* pieces, and puts in the supply of the run

* supplies through the bond wires, with the on-chip decoupling
vdd vdd 0 $supply
xsupply vdd_die vss_die vdd 0 board_supply
xdecap vdd_die vss_die incaster_decap
venable enable vss_die $supply

* reference, with the mirror inputs of the core as its other loads
xiref vdd_die vss_die enable ib_vga ib_bal ib_out incaster_iref
xload_bal ib_bal ib_bal vss_die vss_die sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_out ib_out ib_out vss_die vss_die sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib_vga ib_vga vss_die 20f
cw_ib_bal ib_bal vss_die 20f
cw_ib_out ib_out vss_die 20f

* source, 1 V differential behind 100 ohm
vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

* gain lines, set by alter
vt1 t1 vss_die 0
vt2 t2 vss_die 0
vt3 t3 vss_die 0
vt4 t4 vss_die 0
vt5 t5 vss_die 0
vt6 t6 vss_die 0
vt7 t7 vss_die 0
vt8 t8 vss_die 0

* outputs open but for the wire to the core, so that their voltage is the open-circuit one
xvga vdd_die vss_die enable ib_vga inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 incaster_vga
cw_outp outp vss_die 8f
cw_outn outn vss_die 8f

* differential test current for the output impedance, zero in the gain runs
iprobe outn outp dc 0 ac 0
.csparam line_high=$supply

.control
set num_threads=1

* operating point at code 0
op
let ib_vga_ua = 1e6 * abs(@m.xiref.xmvga.msky130_fd_pr__pfet_01v8[id])
let ib_bal_ua = 1e6 * abs(@m.xiref.xmbal.msky130_fd_pr__pfet_01v8[id])
let ib_out_ua = 1e6 * abs(@m.xiref.xmout.msky130_fd_pr__pfet_01v8[id])
let idd_ma = -1e3 * i(vdd)
print ib_vga_ua ib_bal_ua ib_out_ua idd_ma

* code0
ac lin 1 915e6 915e6
let gain_code0_db = vdb(outp, outn)
print gain_code0_db

* code1
alter vt1 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code1_db = vdb(outp, outn)
print gain_code1_db

* code2
alter vt2 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code2_db = vdb(outp, outn)
print gain_code2_db

* code3
alter vt3 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code3_db = vdb(outp, outn)
print gain_code3_db

* code4
alter vt4 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code4_db = vdb(outp, outn)
print gain_code4_db

* code5
alter vt5 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code5_db = vdb(outp, outn)
print gain_code5_db

* code6
alter vt6 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code6_db = vdb(outp, outn)
print gain_code6_db

* code7
alter vt7 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code7_db = vdb(outp, outn)
print gain_code7_db

* code8, with its output level and impedance
alter vt8 dc = line_high
op
let level_v = 0.5 * (v(outp) + v(outn)) - v(vss_die)
let offset_v = v(outp) - v(outn)
let vga_ma = -1e3 * i(vdd)
print level_v offset_v vga_ma
ac lin 1 915e6 915e6
let gain_code8_db = vdb(outp, outn)
let gain_code8_deg = vp(outp, outn) * 180 / pi
print gain_code8_db gain_code8_deg
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 915e6 915e6
let zout_re = real(v(outp) - v(outn))
let zout_im = imag(v(outp) - v(outn))
print zout_re zout_im
.endc
.end
