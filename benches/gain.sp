incaster gain: small-signal gain of every code at 915 MHz
.include board.sp
.include ../spice/incaster_path.spice
.csparam line_high={vdd}

* supplies
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}

* source, 1 V differential behind 100 ohm
vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

* line_high is a name of its own, because after an analysis a vector named vdd is the node voltage

* gain lines, set by alter
vt1 t1 vss_die 0
vt2 t2 vss_die 0
vt3 t3 vss_die 0
vt4 t4 vss_die 0
vt5 t5 vss_die 0
vt6 t6 vss_die 0
vt7 t7 vss_die 0
vt8 t8 vss_die 0

xdut vdd_die vss_die inp inn vdd_die vdd_die vdd_die t1 t2 t3 t4 t5 t6 t7 t8 rfd rfout incaster_path
xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

.control
set num_threads=1

* operating point at code 0
op
let op_idd_ma = -i(vdd) * 1000
let op_icoil_ma = -i(vcoil) * 1000
print op_idd_ma
print op_icoil_ma

* code0
ac lin 1 915e6 915e6
let gain_code0_db = vdb(ant)
print gain_code0_db

* code1
alter vt1 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code1_db = vdb(ant)
print gain_code1_db

* code2
alter vt2 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code2_db = vdb(ant)
print gain_code2_db

* code3
alter vt3 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code3_db = vdb(ant)
print gain_code3_db

* code4
alter vt4 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code4_db = vdb(ant)
print gain_code4_db

* code5
alter vt5 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code5_db = vdb(ant)
print gain_code5_db

* code6
alter vt6 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code6_db = vdb(ant)
print gain_code6_db

* code7
alter vt7 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code7_db = vdb(ant)
print gain_code7_db

* code8
alter vt8 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code8_db = vdb(ant)
print gain_code8_db

* code 8 again, after a return to code 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
alter vt7 dc = 0
alter vt8 dc = 0
op
alter vt1 dc = line_high
alter vt2 dc = line_high
alter vt3 dc = line_high
alter vt4 dc = line_high
alter vt5 dc = line_high
alter vt6 dc = line_high
alter vt7 dc = line_high
alter vt8 dc = line_high
op
let op_idd8_ma = -i(vdd) * 1000
let op_icoil8_ma = -i(vcoil) * 1000
print op_idd8_ma
print op_icoil8_ma
ac lin 1 915e6 915e6
let gain_code8_again_db = vdb(ant)
print gain_code8_again_db
.endc
.end
