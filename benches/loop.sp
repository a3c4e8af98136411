incaster loop: return ratio of the reference's beta multiplier, 1 kHz to 10 GHz
* loop.py writes this deck into the run folder with the kit header, the cells, the board
* pieces and the copy of incaster_iref with its break, which the deck itself does not include

* supplies through the bond wires, with the on-chip decoupling
vdd vdd 0 {vdd}
xsupply vdd_die vss_die vdd 0 board_supply
xdecap vdd_die vss_die incaster_decap
venable enable vss_die {vdd}

xdut vdd_die vss_die enable ib_vga ib_bal ib_out nbias mn2_gate incaster_iref_loop

* break at the gate of MN2: series voltage and shunt current injection, both zero at dc
vprobe mn2_gate nbias dc 0 ac 1
iprobe vss_die nbias dc 0 ac 0

* loads, the mirror inputs of the vga and the core, and the bias line estimates
xload_vga ib_vga ib_vga vss_die vss_die sky130_fd_pr__nfet_01v8 l=0.3 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_bal ib_bal ib_bal vss_die vss_die sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_out ib_out ib_out vss_die vss_die sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
cw_ib_vga ib_vga vss_die 20f
cw_ib_bal ib_bal vss_die 20f
cw_ib_out ib_out vss_die 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ib_vga_ua = 1e6 * abs(@m.xdut.xmvga.msky130_fd_pr__pfet_01v8[id])
let ib_bal_ua = 1e6 * abs(@m.xdut.xmbal.msky130_fd_pr__pfet_01v8[id])
let ib_out_ua = 1e6 * abs(@m.xdut.xmout.msky130_fd_pr__pfet_01v8[id])
print ib_vga_ua ib_bal_ua ib_out_ua

* voltage injection
ac dec 20 1k 10g
let drive_re = real(v(nbias))
let drive_im = imag(v(nbias))
let load_re = real(v(mn2_gate))
let load_im = imag(v(mn2_gate))
wrdata loop_voltage.txt drive_re drive_im load_re load_im

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata loop_current.txt probe_re probe_im
.endc
.end
