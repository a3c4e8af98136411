incaster system: whole circuit from the enable edge at code 8, sequencer co-simulated
.include board.sp
.include ../spice/incaster_path.spice
.include ../spice/incaster_cosim.spice
.include drive.inc

xdut vdd_die vss_die inp inn clk en vss_die vss_die vss_die gain3 ready rfd rfout incaster_cosim

* enable edge at 20 ns
venable enable_source 0 pwl(0 0 20n 0 20.2n {vdd})
xenablebuf enable_source 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(ready) v(en) v(xdut.bias_en) v(xdut.vga_en) v(xdut.pa_en)
* step at most 1/40 of a carrier period
tran 25p 1u 0 25p
wrdata system.txt v(ant) v(ready) v(en) v(xdut.bias_en) v(xdut.vga_en) v(xdut.pa_en)
.endc
.end
