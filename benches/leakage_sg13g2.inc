* ids of PSP 103 is the channel current alone, and ibody of R3-CMC the current through the resistor body.
* release_source is stacked in two segments, and the one whose drain is REL is read.
.control
set leakage_charge = "@n.xdut.xrelease_source_1.nsg13_hv_pmos[ids]"
set leakage_sink = "@n.xdut.xstartup_sink.nsg13_hv_nmos[ids]"
set leakage_source = "@n.xdut.xstartup_source.nsg13_hv_nmos[ids]"
set leakage_switch = "@n.xdut.xswitch.nsg13_hv_nmos[ids]"
set leakage_reset = "@n.xdut.xrelease_reset.nsg13_hv_nmos[ids]"
set leakage_hold = "@n.xdut.xrelease_hold.nsg13_hv_nmos[ids]"
set leakage_output = "@n.xdut.xoutput_n.nsg13_hv_nmos[ids]"
set leakage_pg_branch = "@n.xdut.xa1_second_1.nsg13_hv_nmos[ids]"
set leakage_o1_branch = "@n.xdut.xa1_load.xm3_1.nsg13_hv_nmos[ids]"
set leakage_o1_injected = "@n.xdut.xstartup_source_out.nsg13_hv_pmos[ids]"
set leakage_divider = "@n.xdut.xdivider.xr3.nr1[ibody]"
set leakage_kick = "@n.xdut.xstartup_kick.nsg13_hv_nmos[ids]"
.endc
