* deliberate mutant of bor33_comparator_pair for the demonstration of studies.pair_mutant: the side A unit xM2 of views/sky130/bor33_comparator_pair.spice has its drain on DB and its gate on GB, so side A has 1 unit and side B 3
.subckt bor33_comparator_pair DA DB GA GB S B
xD1 B B B B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
xM2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
xM3 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
xM4 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
xM5 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
xD6 B B B B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
.ends bor33_comparator_pair
