incaster model bias: reference currents from the BIAS_EN edge, with their loads
* model.py writes this deck into the run folder with the kit header, the cells, the board
* pieces and the transmit path

* supplies
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}

* vga and output enabled at code 8, so every reference output sees its mirror input
venable enable vss_die {vdd}
vgain gain vss_die {vdd}

* quiet source, 100 ohm differential
rsrcp inp 0 50
rsrcn inn 0 50

* bias enable edge at 20 ns through a sequencer output buffer on the die supply
vbias_en bias_en_source vss_die pwl(0 0 20n 0 20.2n {vdd})
xbias_enbuf bias_en_source vss_die vss_die vdd_die vdd_die bias_en sky130_fd_sc_hd__buf_2
cw_bias_en bias_en vss_die 10f

xdut vdd_die vss_die inp inn bias_en enable enable gain gain gain gain gain gain gain gain rfd rfout incaster_path
xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bias_en) v(vdd_die) v(vss_die)
+ @m.xdut.xiref.xmvga.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xiref.xmbal.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xiref.xmout.msky130_fd_pr__pfet_01v8[id]
tran 100p 300n 0 500p
let enable = v(bias_en) - v(vss_die)
let supply = v(vdd_die) - v(vss_die)
let ib_vga = abs(@m.xdut.xiref.xmvga.msky130_fd_pr__pfet_01v8[id])
let ib_bal = abs(@m.xdut.xiref.xmbal.msky130_fd_pr__pfet_01v8[id])
let ib_out = abs(@m.xdut.xiref.xmout.msky130_fd_pr__pfet_01v8[id])
wrdata startup.txt enable supply ib_vga ib_bal ib_out
.endc
.end
