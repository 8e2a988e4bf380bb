* deliberate mutant of bor33_pg_mirror for the demonstration of studies.mirror_mutant: the OUT1 unit xM20 of views/sky130/bor33_pg_mirror.spice is left out, so OUT1 has 7 units
.subckt bor33_pg_mirror IN OUT1 OUT2 OUT3 S B
xD1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM2 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM3 OUT2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM4 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM5 OUT3 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM6 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xD7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xD8 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xD9 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM10 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM11 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM12 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xD13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xD14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xD21 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM19 OUT3 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM18 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM17 OUT2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xM16 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xD15 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends bor33_pg_mirror
