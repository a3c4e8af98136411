incaster tx: output power and supply current at code 8 with the stated input
.include board.sp
.include ../spice/incaster_path.spice
.include probes.inc
.csparam enable_low={-vdd}

* supplies
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}

* carrier, 300 mV peak differential open circuit behind 100 ohm
vinp srcp 0 sin(0 0.15 915e6)
vinn srcn 0 sin(0 -0.15 915e6)
rsrcp srcp inp 50
rsrcn srcn inn 50

* output enable tied to the die supply, lowered by alter for the disabled run
vpa_en pa_en vdd_die dc 0

xdut vdd_die vss_die inp inn vdd_die vdd_die pa_en vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die rfd rfout incaster_path
xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) i(vdd) i(vcoil) v(rfd) v(vss_die) v(vdd_die) v(xdut.xcore.gate) v(xdut.xcore.out_drain)
+ v(xdut.xcore.cascode_gate) v(xdut.xcore.term_top) v(xdut.xcore.term_gate) v(xdut.xcore.balun_out)
+ v(xdut.xcore.tail_n) @m.xprobe_pair.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobe_mirror.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* carrier on, whole cycles after the coupling networks settle
tran 25p 80n 0 25p
let vgd_out = v(xdut.xcore.out_drain) - v(xdut.xcore.gate)
let vds_out = v(xdut.xcore.out_drain) - v(vss_die)
let vgd_cas = v(rfd) - v(xdut.xcore.cascode_gate)
let vds_cas = v(rfd) - v(xdut.xcore.out_drain)
let vgs_cas = v(xdut.xcore.cascode_gate) - v(xdut.xcore.out_drain)
let vgd_term = v(xdut.xcore.term_top) - v(xdut.xcore.term_gate)
* also the drain-source voltage of the switch gate's pull-up
let vgs_term = v(vdd_die) - v(xdut.xcore.term_gate)
let margin_pair = v(xdut.xcore.balun_out) - v(xdut.xcore.tail_n) - abs(@m.xprobe_pair.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror = v(vdd_die) - v(xdut.xcore.balun_out) - abs(@m.xprobe_mirror.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* the balun output to each rail, the offset sink's and the mirror's drain-source voltages
let vds_offset = v(xdut.xcore.balun_out) - v(vss_die)
let vsd_mirror = v(vdd_die) - v(xdut.xcore.balun_out)
* the die supply, across every device between the rails, the decoupling among them
let vsupply = v(vdd_die) - v(vss_die)
wrdata tx_carrier.txt v(ant) i(vdd) i(vcoil) vgd_out vds_out vgd_cas vds_cas vgs_cas vgd_term vgs_term margin_pair margin_mirror vds_offset vsd_mirror vsupply

* output disabled, carrier on
alter vpa_en dc = enable_low
tran 25p 30n 0 25p
wrdata tx_disabled.txt i(vdd) i(vcoil)
alter vpa_en dc = 0

* carrier off
alter @vinp[sin] = [ 0 0 915e6 ]
alter @vinn[sin] = [ 0 0 915e6 ]
tran 25p 40n 0 25p
wrdata tx_quiet.txt i(vdd) i(vcoil)
.endc
.end
