* a netlist in the form that Magic's extraction writes, made up for the symmetric check's test
.subckt routed_cell VDD VSS OL OR DA DB
X16 VDD DA OL VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=4
X28 VDD DB OR VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=4
Cw7 DA OL 3.33177e-15
Cw13 DB OL 2.3613e-16
Cw14 DB OR 3.77304e-15
Cw22 VSS OL 4.99e-15
Cw23 VSS OR 4.81e-15
Cw26 OL OR 6.83e-18
.ends
