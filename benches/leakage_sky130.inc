.control
set leakage_charge = "@m.xdut.xrelease_source.msky130_fd_pr__pfet_g5v0d10v5[id]"
set leakage_sink = "@m.xdut.xstartup_sink.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_source = "@m.xdut.xstartup_source.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_switch = "@m.xdut.xswitch.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_reset = "@m.xdut.xrelease_reset.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_hold = "@m.xdut.xrelease_hold.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_output = "@m.xdut.xoutput_n.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_pg_branch = "@m.xdut.xa1_second_1.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_o1_branch = "@m.xdut.xa1_load.xm5_1.msky130_fd_pr__nfet_g5v0d10v5[id]+@m.xdut.xa1_load.xm8_1.msky130_fd_pr__nfet_g5v0d10v5[id]"
set leakage_o1_injected = "@m.xdut.xstartup_source_out.msky130_fd_pr__pfet_g5v0d10v5[id]"
set leakage_divider = "@r.xdut.xdivider.xr3.rend1[i]"
set leakage_kick = "@m.xdut.xstartup_kick.msky130_fd_pr__nfet_g5v0d10v5[id]"
.endc
