incaster kick: antenna ringing after 2 pC into the antenna side, code 8, no carrier
.include board.sp
.include ../spice/incaster_path.spice

* supplies
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}

* enables and gain lines, high in transmit
venable enable vss_die {vdd}
vgain gain vss_die {vdd}

* quiet source, 100 ohm differential
rsrcp inp 0 50
rsrcn inn 0 50

xdut vdd_die vss_die inp inn enable enable enable gain gain gain gain gain gain gain gain rfd rfout incaster_path
xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

* 2 mA for 1 ns at 10 ns, edges of 100 ps
ikick 0 ant pulse(0 2m 10n 100p 100p 900p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) i(vdd) i(vcoil) @ikick[current]
* trapezoidal integration adds no damping of its own, so the ringing is the circuit's;
* the run goes on past 110 ns because the last time point carries a step artifact
tran 20p 112n 0 20p
let kick = @ikick[current]
wrdata kick.txt v(ant) i(vdd) i(vcoil) kick
.endc
.end
