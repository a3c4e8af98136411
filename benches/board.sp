* incaster board pieces

* pads and bond wires
* each pad is 0.25 pF on the die side and each bond wire 1 nH
.subckt board_pads RFD RFOUT RFD_BOARD ANT VSS
Cpad_rfd RFD VSS 0.25p
Lwire_rfd RFD RFD_BOARD 1n
Cpad_rfout RFOUT VSS 0.25p
Lwire_rfout RFOUT ANT 1n
.ends board_pads

* drain feed coil
* 13 nH on the board plus the 1 nH RFD bond wire make the 14 nH of the match;
* 750 ohm across the coil gives the pair a Q of 10 at 915 MHz
.subckt board_coil RFD_BOARD VCOIL
Lcoil RFD_BOARD VCOIL 13n
Rloss RFD_BOARD VCOIL 750
.ends board_coil

* supply and ground bond wires of the pad plan
* two VDD pads and four VSS pads, 1 nH and 0.1 ohm each (the resistance also keeps
* the parallel wires from forming inductor loops, which leave the operating point singular)
.subckt board_supply VDD_DIE VSS_DIE VDD_BOARD GND_BOARD
Lwire_vdd1 VDD_DIE vdd1 1n
Rwire_vdd1 vdd1 VDD_BOARD 0.1
Lwire_vdd2 VDD_DIE vdd2 1n
Rwire_vdd2 vdd2 VDD_BOARD 0.1
Lwire_vss1 VSS_DIE vss1 1n
Rwire_vss1 vss1 GND_BOARD 0.1
Lwire_vss2 VSS_DIE vss2 1n
Rwire_vss2 vss2 GND_BOARD 0.1
Lwire_vss3 VSS_DIE vss3 1n
Rwire_vss3 vss3 GND_BOARD 0.1
Lwire_vss4 VSS_DIE vss4 1n
Rwire_vss4 vss4 GND_BOARD 0.1
.ends board_supply

* antenna
* the far end is a port of its own, so a bench can put a source in series
.subckt board_antenna ANT PORT
Rant ANT PORT 50
.ends board_antenna
