* saturation probes of the balun's output-side devices
* each kit device copies the terminal voltages of its counterpart in the core, so its vdsat
* follows the counterpart over the cycle without a core device being read by name

epair_drain probe_pair_drain 0 xdut.xcore.balun_out 0 1
epair_gate probe_pair_gate 0 xdut.vga_outn 0 1
epair_source probe_pair_source 0 xdut.xcore.tail_n 0 1
epair_body probe_pair_body 0 vss_die 0 1
xprobe_pair probe_pair_drain probe_pair_gate probe_pair_source probe_pair_body sky130_fd_pr__nfet_01v8
+ L=0.15 W=56 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1

emirror_drain probe_mirror_drain 0 xdut.xcore.balun_out 0 1
emirror_gate probe_mirror_gate 0 xdut.xcore.mirror 0 1
emirror_source probe_mirror_source 0 vdd_die 0 1
xprobe_mirror probe_mirror_drain probe_mirror_gate probe_mirror_source probe_mirror_source sky130_fd_pr__pfet_01v8_lvt
+ L=0.35 W=80 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
