incaster decap: capacitance and series resistance at the supply loop's resonance
* the loop is the decap with the supply and ground bond wires of the board, so its inductance is taken from
* the board's own pieces, with the board side shorted
.include board.sp

vsupply vdd 0 dc {vdd} ac 1
xdecap vdd 0 incaster_decap

vloop wire_vdd wire_vss dc 0 ac 1
xwires wire_vdd wire_vss 0 0 board_supply

.control
set num_threads=1
op

* loop inductance and a first capacitance well below the resonance
ac lin 1 100e6 100e6
let loop_l_nh = imag(-1 / i(vloop)) / (2 * pi * 100e6) * 1e9
let low_c = -1 / (2 * pi * 100e6 * imag(-1 / i(vsupply)))
let resonance = 1 / (2 * pi * sqrt(loop_l_nh * 1e-9 * low_c))
let resonance_mhz = resonance / 1e6
print loop_l_nh
print resonance_mhz
set resonance_hz = $&resonance

* the decap at the resonance
ac lin 1 $resonance_hz $resonance_hz
let z = -1 / i(vsupply)
let decap_c_pf = -1 / (2 * pi * real(frequency) * imag(z)) * 1e12
let extracted_r_ohm = real(z)
print decap_c_pf
print extracted_r_ohm
.endc
.end
