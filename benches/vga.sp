incaster vga: small-signal gain of every code at 915 MHz, driven as the upconverter drives it and loaded by the core
* the drawn core, from its merged extraction, is the load, biased as in the core bench with its drain held at the supply
.include ../build/layout/incaster_core.spice
.csparam line_high={vdd}

* supplies, the vga and the core apart
vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
vdrain rfd 0 dc {vdd} ac 0

* reference outputs at the reference's 20 uA
ibias_vga vdd ib_vga dc 20u
ibias_bal vcore ib_bal dc 20u
ibias_out vcore ib_out dc 20u

* source, 1 V differential behind 100 ohm
vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

* gain lines, set by alter
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0

xvga vdd 0 vdd ib_vga inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 incaster_vga
xcore vcore 0 vcore vcore ib_bal ib_out outp outn rfd incaster_core

.control
set num_threads=1

* operating point at code 0
op
let op_vga_ma = -i(vdd) * 1000
let op_idd_ma = -i(vcore) * 1000
let op_iout_ma = -i(vdrain) * 1000
let op_outp_v = v(outp)
let op_outn_v = v(outn)
print op_vga_ma
print op_idd_ma
print op_iout_ma
print op_outp_v
print op_outn_v

* code0
ac lin 1 915e6 915e6
let gain_code0_db = vdb(outp, outn)
print gain_code0_db

* code1
alter vt1 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code1_db = vdb(outp, outn)
print gain_code1_db

* code2
alter vt2 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code2_db = vdb(outp, outn)
print gain_code2_db

* code3
alter vt3 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code3_db = vdb(outp, outn)
print gain_code3_db

* code4
alter vt4 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code4_db = vdb(outp, outn)
print gain_code4_db

* code5
alter vt5 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code5_db = vdb(outp, outn)
print gain_code5_db

* code6
alter vt6 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code6_db = vdb(outp, outn)
print gain_code6_db

* code7
alter vt7 dc = line_high
op
ac lin 1 915e6 915e6
let gain_code7_db = vdb(outp, outn)
print gain_code7_db

* code8
alter vt8 dc = line_high
op
let op_vga8_ma = -i(vdd) * 1000
print op_vga8_ma
ac lin 1 915e6 915e6
let gain_code8_db = vdb(outp, outn)
print gain_code8_db

.endc
.end
