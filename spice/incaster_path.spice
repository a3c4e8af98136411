* incaster_path: analog transmit path, reference to match
.subckt incaster_path VDD VSS INP INN BIAS_EN VGA_EN PA_EN T1 T2 T3 T4 T5 T6 T7 T8 RFD RFOUT

xiref VDD VSS BIAS_EN IB_VGA IB_BAL IB_OUT incaster_iref
xvga VDD VSS VGA_EN IB_VGA INP INN VGA_OUTP VGA_OUTN T1 T2 T3 T4 T5 T6 T7 T8 incaster_vga
* balun and output bias come up with the reference, because PBIAS slews from VDD on IB_OUT alone, which is
* least at 1.98 V and -40 C, and the balun's turn-on step must have left the output device's gate before PA_EN
xcore VDD VSS BIAS_EN PA_EN IB_BAL IB_OUT VGA_OUTP VGA_OUTN RFD incaster_core
xmatch RFD RFOUT VSS incaster_match
xdecap VDD VSS incaster_decap

* wire estimates between blocks
* bias lines run about 150 um from the reference to each block
Cw_ib_vga IB_VGA VSS 20f
Cw_ib_bal IB_BAL VSS 20f
Cw_ib_out IB_OUT VSS 20f
* vga to balun, about 50 um a side
Cw_vga_outp VGA_OUTP VSS 8f
Cw_vga_outn VGA_OUTN VSS 8f
* drain to match and pad, wide metal
Cw_rfd RFD VSS 30f
Cw_rfout RFOUT VSS 20f

.ends incaster_path
