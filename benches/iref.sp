incaster iref: reference output currents into the input devices of their next stages
* each output drives the diode it feeds: the VGA's bias diode and the core's balun and output bias diodes

vdd vdd 0 {vdd}
venable en 0 {vdd}

xref vdd 0 en ib_vga ib_bal ib_out incaster_iref

* loads through zero-volt sense sources
vsense_vga ib_vga load_vga 0
vsense_bal ib_bal load_bal 0
vsense_out ib_out load_out 0
xload_vga load_vga load_vga 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_bal load_bal load_bal 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_out load_out load_out 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2

.control
set num_threads=1
op
let op_ib_vga_ua = 1e6 * i(vsense_vga)
let op_ib_bal_ua = 1e6 * i(vsense_bal)
let op_ib_out_ua = 1e6 * i(vsense_out)
print op_ib_vga_ua op_ib_bal_ua op_ib_out_ua
.endc
.end
