incaster s22: output return loss at the antenna from 902 to 928 MHz, code 8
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

* a second copy in power-down, without the board, for the chip's own load on the shared pin
xidle vdd 0 idle_inp idle_inn 0 0 0 0 0 0 0 0 0 0 0 idle_rfd idle_rfout incaster_path
ridlep idle_inp 0 50
ridlen idle_inn 0 50
iidle 0 idle_rfout dc 0 ac 1
* bias tees hold the pins at their board levels and are open at 915 MHz
lidle_rfd idle_rfd vdd 1m
lidle_rfout idle_rfout 0 1m

.include s22_port.inc

* power-down load on the shared pin, for the receiver's match
* taken at the antenna side of the RFOUT bond wire
.control
alter venable dc = 0
alter vgain dc = 0
op
ac lin 1 915e6 915e6
let y_pd = (1 - v(ant)) / (50 * v(ant))
let pd_admittance_re_ms = real(y_pd) * 1000
let pd_admittance_im_ms = imag(y_pd) * 1000
print pd_admittance_re_ms
print pd_admittance_im_ms
let y_chip = 1 / v(idle_rfout)
let pd_chip_conductance_ms = real(y_chip) * 1000
print pd_chip_conductance_ms
.endc
.end
