incaster core: balun and output stage gain at 915 MHz, driven as the VGA drives it
.include board.sp

* supplies
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}

* differential source behind the VGA's 600 ohm loads, at the VGA's output common mode
vcm cm 0 {vdd - 0.4}
vinp srcp cm dc 0 ac 0.5
vinn srcn cm dc 0 ac 0.5 180
rsrcp srcp inp 600
rsrcn srcn inn 600

* reference, core and match, enabled, with the VGA's bias input as a kit diode
xiref vdd_die vss_die vdd_die ib_vga ib_bal ib_out incaster_iref
xvga_bias ib_vga ib_vga vss_die vss_die sky130_fd_pr__nfet_01v8 w=4 l=1
xcore vdd_die vss_die vdd_die vdd_die ib_bal ib_out inp inn rfd incaster_core
xmatch rfd rfout vss_die incaster_match
xdecap vdd_die vss_die incaster_decap
xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

.control
set num_threads=1
op
let op_icoil_ma = -i(vcoil) * 1000
let op_idd_ma = -i(vdd) * 1000
print op_icoil_ma
print op_idd_ma
ac lin 1 915e6 915e6
let gain_db = vdb(ant)
print gain_db
.endc
.end
