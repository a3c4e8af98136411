* incaster_cosim: transmit driver macro with the sequencer's gate-level netlist run in Icarus
.subckt incaster_cosim VDD VSS INP INN CLK EN GAIN0 GAIN1 GAIN2 GAIN3 READY RFD RFOUT

* input receivers
* kit buffers load the pins as the sequencer's own gates would, and give the bridges a clean edge
xrx_clk CLK VSS VSS VDD VDD clk_rx sky130_fd_sc_hd__buf_1
xrx_en EN VSS VSS VDD VDD en_rx sky130_fd_sc_hd__buf_1
xrx_gain0 GAIN0 VSS VSS VDD VDD gain0_rx sky130_fd_sc_hd__buf_1
xrx_gain1 GAIN1 VSS VSS VDD VDD gain1_rx sky130_fd_sc_hd__buf_1
xrx_gain2 GAIN2 VSS VSS VDD VDD gain2_rx sky130_fd_sc_hd__buf_1
xrx_gain3 GAIN3 VSS VSS VDD VDD gain3_rx sky130_fd_sc_hd__buf_1

* one threshold at half the supply, so that no edge passes through an unknown state
abridge_in [clk_rx en_rx gain0_rx gain1_rx gain2_rx gain3_rx] [clk_d en_d gain0_d gain1_d gain2_d gain3_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer, synthesised netlist of kit cells compiled for Icarus
actrl [clk_d en_d gain0_d gain1_d gain2_d gain3_d]
+ [bias_en_d vga_en_d pa_en_d ready_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d] ctrl_gates
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/incaster_ctrl.vvp"]

abridge_out [bias_en_d vga_en_d pa_en_d ready_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d]
+ [bias_en_q vga_en_q pa_en_q ready_q t1_q t2_q t3_q t4_q t5_q t6_q t7_q t8_q] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output drivers on the die supply
xdrv_bias_en bias_en_q VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xdrv_vga_en vga_en_q VSS VSS VDD VDD VGA_EN sky130_fd_sc_hd__buf_2
xdrv_pa_en pa_en_q VSS VSS VDD VDD PA_EN sky130_fd_sc_hd__buf_2
xdrv_ready ready_q VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xdrv_t1 t1_q VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_2
xdrv_t2 t2_q VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_2
xdrv_t3 t3_q VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_2
xdrv_t4 t4_q VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_2
xdrv_t5 t5_q VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_2
xdrv_t6 t6_q VSS VSS VDD VDD T6 sky130_fd_sc_hd__buf_2
xdrv_t7 t7_q VSS VSS VDD VDD T7 sky130_fd_sc_hd__buf_2
xdrv_t8 t8_q VSS VSS VDD VDD T8 sky130_fd_sc_hd__buf_2

xpath VDD VSS INP INN BIAS_EN VGA_EN PA_EN T1 T2 T3 T4 T5 T6 T7 T8 RFD RFOUT incaster_path

* wire estimates from the sequencer, about 100 um each
Cw_bias_en BIAS_EN VSS 10f
Cw_vga_en VGA_EN VSS 10f
Cw_pa_en PA_EN VSS 10f
Cw_t1 T1 VSS 10f
Cw_t2 T2 VSS 10f
Cw_t3 T3 VSS 10f
Cw_t4 T4 VSS 10f
Cw_t5 T5 VSS 10f
Cw_t6 T6 VSS 10f
Cw_t7 T7 VSS 10f
Cw_t8 T8 VSS 10f

.ends incaster_cosim
