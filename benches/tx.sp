incaster tx: output power and supply current at code 8 with the stated input
.include board.sp
.include ../spice/incaster_path.spice

* supplies
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}

* carrier, 300 mV peak differential open circuit behind 100 ohm
vinp srcp 0 sin(0 0.15 915e6)
vinn srcn 0 sin(0 -0.15 915e6)
rsrcp srcp inp 50
rsrcn srcn inn 50

xdut vdd_die vss_die inp inn vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die rfd rfout incaster_path
xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) i(vdd) i(vcoil) v(rfd) v(vss_die) v(xdut.xcore.gate) v(xdut.xcore.out_drain) v(xdut.xcore.cascode_gate)
+ v(xdut.xcore.term_top) v(xdut.xcore.term_gate)
+ @m.xdut.xcore.xmpair_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmpair_n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmmirror_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmmirror_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* carrier on, whole cycles after the coupling networks settle
tran 25p 80n 0 25p
let vgd_out = v(xdut.xcore.out_drain) - v(xdut.xcore.gate)
let vds_out = v(xdut.xcore.out_drain) - v(vss_die)
let vgd_cas = v(rfd) - v(xdut.xcore.cascode_gate)
let vds_cas = v(rfd) - v(xdut.xcore.out_drain)
let vgd_term = v(xdut.xcore.term_top) - v(xdut.xcore.term_gate)
let margin_pair = abs(@m.xdut.xcore.xmpair_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmpair_n.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror = abs(@m.xdut.xcore.xmmirror_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmmirror_out.msky130_fd_pr__pfet_01v8_lvt[vdsat])
wrdata tx_carrier.txt v(ant) i(vdd) i(vcoil) vgd_out vds_out vgd_cas vds_cas vgd_term margin_pair margin_mirror

* carrier off
alter @vinp[sin] = [ 0 0 915e6 ]
alter @vinn[sin] = [ 0 0 915e6 ]
tran 25p 40n 0 25p
wrdata tx_quiet.txt i(vdd) i(vcoil)
.endc
.end
