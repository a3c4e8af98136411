incaster vswr: device voltages at code 8 into the four VSWR 2 and eight VSWR 3 antennas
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

* antenna in place of board_antenna, changed by alter at each pause of one transient
* the unused element is left at 1 pH or 1 uF, under 0.01 ohm at 915 MHz, and the bleed
* gives the series capacitor a DC path
lload ant load_mid 1p
cload load_mid load_bottom 1u
rload load_bottom 0 25
rload_bleed ant 0 1meg

* index of the antenna in place, written beside the waves so that each load's span can be found
vload_index load_index 0 dc 0
rload_index load_index 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vcoil) v(rfd) v(vss_die) v(vdd_die) v(xdut.xcore.gate) v(xdut.xcore.out_drain)
+ v(xdut.xcore.cascode_gate) v(xdut.xcore.term_top) v(xdut.xcore.term_gate) v(load_index)

* the bias networks settle once, so every later antenna needs only the match's own settling
* 25 ohm, settling from the operating point
stop when time > 62n
tran 25p 304n 0 25p

* 100 ohm
delete all
alter rload = 100
alter vload_index dc = 1
stop when time > 84n
resume

* 40 + j30 ohm
delete all
alter rload = 40
alter lload = 5.218n
alter vload_index dc = 2
stop when time > 106n
resume

* 40 - j30 ohm
delete all
alter lload = 1p
alter cload = 5.798p
alter vload_index dc = 3
stop when time > 128n
resume

* reflection 0.5 at 0 degrees, 150 ohm
delete all
alter rload = 150
alter cload = 1u
alter vload_index dc = 4
stop when time > 150n
resume

* 45 degrees, 69.07 + j65.12 ohm
delete all
alter rload = 69.07
alter lload = 11.33n
alter vload_index dc = 5
stop when time > 172n
resume

* 90 degrees, 30 + j40 ohm
delete all
alter rload = 30
alter lload = 6.958n
alter vload_index dc = 6
stop when time > 194n
resume

* 135 degrees, 19.16 + j18.07 ohm
delete all
alter rload = 19.16
alter lload = 3.142n
alter vload_index dc = 7
stop when time > 216n
resume

* 180 degrees, 16.67 ohm
delete all
alter rload = 16.67
alter lload = 1p
alter vload_index dc = 8
stop when time > 238n
resume

* 225 degrees, 19.16 - j18.07 ohm
delete all
alter rload = 19.16
alter cload = 9.628p
alter vload_index dc = 9
stop when time > 260n
resume

* 270 degrees, 30 - j40 ohm
delete all
alter rload = 30
alter cload = 4.348p
alter vload_index dc = 10
stop when time > 282n
resume

* 315 degrees, 69.07 - j65.12 ohm
delete all
alter rload = 69.07
alter cload = 2.671p
alter vload_index dc = 11
resume

let vgd_out = v(xdut.xcore.out_drain) - v(xdut.xcore.gate)
let vds_out = v(xdut.xcore.out_drain) - v(vss_die)
let vgd_cas = v(rfd) - v(xdut.xcore.cascode_gate)
let vds_cas = v(rfd) - v(xdut.xcore.out_drain)
let vgs_cas = v(xdut.xcore.cascode_gate) - v(xdut.xcore.out_drain)
let vgd_term = v(xdut.xcore.term_top) - v(xdut.xcore.term_gate)
let vgs_term = v(vdd_die) - v(xdut.xcore.term_gate)
wrdata vswr.txt v(load_index) i(vdd) i(vcoil) vgd_out vds_out vgd_cas vds_cas vgs_cas vgd_term vgs_term
.endc
.end
