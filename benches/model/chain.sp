incaster model chain: whole transmit path at code 8 with the stated input
* model.py writes this deck into the run folder with the kit header, the cells, the board
* pieces and the transmit path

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
op
let iout_ma = -1e3 * i(vcoil)
let ichip_ma = -1e3 * i(vdd)
print iout_ma ichip_ma
save v(ant) i(vdd) i(vcoil)
tran 25p 35n 0 25p
wrdata chain.txt v(ant) i(vdd) i(vcoil)
.endc
.end
