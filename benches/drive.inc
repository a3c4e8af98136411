* whole-circuit drive: supplies, carrier, clock, gain code and board
* the clock and the enable reach the pins through kit buffers on a supply of their own

vdd vdd 0 {vdd}
vcoil vcoil 0 {vdd}
vdrive vdrive 0 {vdd}

* carrier, 300 mV peak differential open circuit behind 100 ohm
vinp srcp 0 sin(0 0.15 915e6)
vinn srcn 0 sin(0 -0.15 915e6)
rsrcp srcp inp 50
rsrcn srcn inn 50

* 24 MHz clock
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 20.633n 41.667n)
xclockbuf clock_source 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2

* gain code 8
vgain3 gain3 vss_die {vdd}

xsupply vdd_die vss_die vdd 0 board_supply
xpads rfd rfout rfd_board ant vss_die board_pads
xcoil rfd_board vcoil board_coil
xant ant 0 board_antenna
