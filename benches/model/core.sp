incaster model core: core and match driven like the vga, output against drive and after PA_EN
* model.py writes this deck into the run folder with the kit header, the cells and the board
* pieces, and puts in the vga's equivalent source, the drive's envelope and the PA_EN wave

* supplies through the bond wires, with the on-chip decoupling
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}
xsupply vdd_die vss_die vdd 0 board_supply
xdecap vdd_die vss_die incaster_decap
venable enable vss_die {vdd}

* reference, with the vga's mirror input as its third load
xiref vdd_die vss_die enable ib_vga ib_bal ib_out incaster_iref
xload_vga ib_vga ib_vga vss_die vss_die sky130_fd_pr__nfet_01v8 l=0.3 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ib_vga ib_vga vss_die 20f
cw_ib_bal ib_bal vss_die 20f
cw_ib_out ib_out vss_die 20f

* PA_EN through a sequencer output buffer on the die supply
vpa_en pa_en_source vss_die pwl($pa_en)
xpa_enbuf pa_en_source vss_die vss_die vdd_die vdd_die pa_en sky130_fd_sc_hd__buf_2
cw_pa_en pa_en vss_die 10f

* the vga as its open-circuit voltage behind its output impedance, a side
* the envelope is differential peak volts, and the core's input sees half of it a side
* the wire to the core is part of the vga's measured output, so it is not added here
venvelope envelope 0 pwl($envelope)
bemfp emfp vss_die v = $level + 0.5 * v(envelope) * sin(2 * pi * 915e6 * time)
bemfn emfn vss_die v = $level - 0.5 * v(envelope) * sin(2 * pi * 915e6 * time)
rvgap emfp vga_outp $resistance
cvgap emfp vga_outp $capacitance
rvgan emfn vga_outn $resistance
cvgan emfn vga_outn $capacitance

xcore vdd_die vss_die enable pa_en ib_bal ib_out vga_outp vga_outn rfd incaster_core
xmatch rfd rfout vss_die incaster_match
cw_rfd rfd vss_die 30f
cw_rfout rfout vss_die 20f
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ib_vga_ua = 1e6 * abs(@m.xiref.xmvga.msky130_fd_pr__pfet_01v8[id])
let ib_bal_ua = 1e6 * abs(@m.xiref.xmbal.msky130_fd_pr__pfet_01v8[id])
let ib_out_ua = 1e6 * abs(@m.xiref.xmout.msky130_fd_pr__pfet_01v8[id])
let iout_ma = -1e3 * i(vcoil)
let ibias_ma = -1e3 * i(vdd)
print ib_vga_ua ib_bal_ua ib_out_ua iout_ma ibias_ma
save v(ant) v(emfp) v(emfn) v(pa_en) v(vdd_die) v(vss_die) i(vcoil) i(vdd)
tran $step $stop 0 $step
let drive = v(emfp) - v(emfn)
let enable = v(pa_en) - v(vss_die)
let supply = v(vdd_die) - v(vss_die)
wrdata $table v(ant) drive enable supply i(vcoil) i(vdd)
.endc
.end
