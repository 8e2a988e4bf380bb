* deliberate mutant of bor33_a1_pair for the demonstration of studies.pair_mutant: the side A unit xM2 of views/sky130/bor33_a1_pair.spice is left out, so side A has 13 units
.subckt bor33_a1_pair DA DB GA GB S B
xD1 B B B B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM3 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM4 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM5 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM6 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM7 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM8 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM9 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM10 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM11 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM12 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM13 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM14 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM15 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xD16 B B B B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xD32 B B B B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM31 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM30 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM29 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM28 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM27 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM26 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM25 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM24 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM23 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM22 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM21 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM20 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM19 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xM18 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xD17 B B B B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
.ends bor33_a1_pair
