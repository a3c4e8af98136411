* antenna port for s22
* the antenna resistor is the port, with the source in series
xant ant port board_antenna
vport port 0 dc 0 ac 1

.control
set num_threads=1

* operating point
op
let op_idd_ma = -i(vdd) * 1000
let op_icoil_ma = -i(vcoil) * 1000
print op_idd_ma
print op_icoil_ma

* reflection at the antenna over the band
ac lin 27 902e6 928e6
let s22 = 2 * v(ant) - 1
* a perfect match would give db(0), so the reflection has a floor of 1e-9
let rl = -db(mag(s22) + 1e-9)
let rl_band_min_db = vecmin(rl)
let rl_low_edge_db = rl[0]
let rl_high_edge_db = rl[26]
print rl_band_min_db
print rl_low_edge_db
print rl_high_edge_db
set wr_singlescale
set wr_vecnames
wrdata s22_band.txt rl
.endc
