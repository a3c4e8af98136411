incaster pdn: supply current with the enable low, clock and carrier running
.include board.sp
.include ../spice/incaster_path.spice
.include ../spice/incaster.spice
.include ../build/ctrl/incaster_ctrl.spice
.include drive.inc

xdut vdd_die vss_die inp inn clk en vss_die vss_die vss_die gain3 ready rfd rfout incaster

* enable held low
venable en 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vcoil) v(clk)
* a first clock cycle and four whole cycles after it
tran 50p 225n 0 50p
wrdata pdn.txt i(vdd) i(vcoil) v(clk)
.endc
.end
