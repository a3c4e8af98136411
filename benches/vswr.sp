incaster vswr: device voltages at code 8 into the four VSWR 2 antennas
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

* antenna in place of board_antenna, set by alter for each load
* at 915 MHz, 5.218 nH is +j30 ohm and 5.798 pF is -j30 ohm; the unused element is
* left at 1 pH or 1 uF, under 0.01 ohm, and the bleed gives the series capacitor a DC path
lload ant load_mid 1p
cload load_mid load_bottom 1u
rload load_bottom 0 25
rload_bleed ant 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vcoil) v(rfd) v(vss_die) v(vdd_die) v(xdut.xcore.gate) v(xdut.xcore.out_drain)
+ v(xdut.xcore.cascode_gate) v(xdut.xcore.term_top) v(xdut.xcore.term_gate)

* 25 ohm
tran 25p 80n 0 25p
let vgd_out = v(xdut.xcore.out_drain) - v(xdut.xcore.gate)
let vds_out = v(xdut.xcore.out_drain) - v(vss_die)
let vgd_cas = v(rfd) - v(xdut.xcore.cascode_gate)
let vds_cas = v(rfd) - v(xdut.xcore.out_drain)
let vgs_cas = v(xdut.xcore.cascode_gate) - v(xdut.xcore.out_drain)
let vgd_term = v(xdut.xcore.term_top) - v(xdut.xcore.term_gate)
let vgs_term = v(vdd_die) - v(xdut.xcore.term_gate)
wrdata vswr_25.txt i(vdd) i(vcoil) vgd_out vds_out vgd_cas vds_cas vgs_cas vgd_term vgs_term

* 100 ohm
alter rload = 100
tran 25p 80n 0 25p
let vgd_out = v(xdut.xcore.out_drain) - v(xdut.xcore.gate)
let vds_out = v(xdut.xcore.out_drain) - v(vss_die)
let vgd_cas = v(rfd) - v(xdut.xcore.cascode_gate)
let vds_cas = v(rfd) - v(xdut.xcore.out_drain)
let vgs_cas = v(xdut.xcore.cascode_gate) - v(xdut.xcore.out_drain)
let vgd_term = v(xdut.xcore.term_top) - v(xdut.xcore.term_gate)
let vgs_term = v(vdd_die) - v(xdut.xcore.term_gate)
wrdata vswr_100.txt i(vdd) i(vcoil) vgd_out vds_out vgd_cas vds_cas vgs_cas vgd_term vgs_term

* 40 + j30 ohm
alter rload = 40
alter lload = 5.218n
tran 25p 80n 0 25p
let vgd_out = v(xdut.xcore.out_drain) - v(xdut.xcore.gate)
let vds_out = v(xdut.xcore.out_drain) - v(vss_die)
let vgd_cas = v(rfd) - v(xdut.xcore.cascode_gate)
let vds_cas = v(rfd) - v(xdut.xcore.out_drain)
let vgs_cas = v(xdut.xcore.cascode_gate) - v(xdut.xcore.out_drain)
let vgd_term = v(xdut.xcore.term_top) - v(xdut.xcore.term_gate)
let vgs_term = v(vdd_die) - v(xdut.xcore.term_gate)
wrdata vswr_40_plus_j30.txt i(vdd) i(vcoil) vgd_out vds_out vgd_cas vds_cas vgs_cas vgd_term vgs_term

* 40 - j30 ohm
alter lload = 1p
alter cload = 5.798p
tran 25p 80n 0 25p
let vgd_out = v(xdut.xcore.out_drain) - v(xdut.xcore.gate)
let vds_out = v(xdut.xcore.out_drain) - v(vss_die)
let vgd_cas = v(rfd) - v(xdut.xcore.cascode_gate)
let vds_cas = v(rfd) - v(xdut.xcore.out_drain)
let vgs_cas = v(xdut.xcore.cascode_gate) - v(xdut.xcore.out_drain)
let vgd_term = v(xdut.xcore.term_top) - v(xdut.xcore.term_gate)
let vgs_term = v(vdd_die) - v(xdut.xcore.term_gate)
wrdata vswr_40_minus_j30.txt i(vdd) i(vcoil) vgd_out vds_out vgd_cas vds_cas vgs_cas vgd_term vgs_term
.endc
.end
