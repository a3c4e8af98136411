incaster model two tones: whole transmit path at code 8 with two tones 1 MHz apart
* im3_transistors.py writes this deck into the run folder with the kit header, the cells, the
* board pieces and the transmit path, and puts in each tone's source voltage and the run's length

* supplies
vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}

* tones at 915 and 916 MHz, each $tone volts peak differential open circuit, behind 100 ohm
vinp_low srcp_low 0 sin(0 $half 915e6)
vinp_high srcp srcp_low sin(0 $half 916e6)
vinn_low srcn_low 0 sin(0 -$half 915e6)
vinn_high srcn srcn_low sin(0 -$half 916e6)
rsrcp srcp inp 50
rsrcn srcn inn 50

xdut vdd_die vss_die inp inn vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die rfd rfout incaster_path
xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant)
tran 25p $stop 0 25p
wrdata two_tone.txt v(ant)
.endc
.end
