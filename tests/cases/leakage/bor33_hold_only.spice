* bor33 with release_hold alone, on which the leakage bench cannot run
.subckt bor33 VDD VSS RESET_N
xrelease_hold REL SU VSS VSS sg13_hv_nmos w=2u l=8u
.ends bor33
