incaster match: impedance at RFD at 915 MHz with 50 ohm at RFOUT
* driven from an ideal voltage source, so the impedance is the source voltage over the current into RFD

vdrive rfd 0 dc 0 ac 1
xmatch rfd rfout 0 incaster_match
rload rfout 0 50

.control
set num_threads=1
ac lin 1 915e6 915e6
let z = -1 / i(vdrive)
let rfd_r_ohm = real(z)
let rfd_x_ohm = imag(z)
print rfd_r_ohm
print rfd_x_ohm
.endc
.end
