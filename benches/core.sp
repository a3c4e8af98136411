incaster core: transconductance of the balun and output stage at 915 MHz, driven as the VGA drives it
* the core alone: the reference's 20 uA outputs are current sources, and the drain is held at the
* supply as the coil holds it, so the figure is the drain current per volt of differential drive

vdd vdd 0 {vdd}
vdrain rfd 0 dc {vdd} ac 0

* reference outputs
ibias_bal vdd ib_bal dc 20u
ibias_out vdd ib_out dc 20u

* differential source behind the VGA's 600 ohm loads, at the VGA's output common mode
vcm cm 0 {vdd - 0.4}
vinp srcp cm dc 0 ac 0.5
vinn srcn cm dc 0 ac 0.5 180
rsrcp srcp inp 600
rsrcn srcn inn 600

xcore vdd 0 vdd vdd ib_bal ib_out inp inn rfd incaster_core

.control
set num_threads=1
op
let op_iout_ma = -i(vdrain) * 1000
let op_idd_ma = -i(vdd) * 1000
print op_iout_ma
print op_idd_ma
ac lin 1 915e6 915e6
let gm_ms = mag(i(vdrain)) * 1000
print gm_ms
.endc
.end
