* stand-in detector: falling trip trip_27 + trip_slope (T - 27) + trip_bow (T - 27)^2, RESET_N follows 3 us after
* the comparison; the three parameters come from the case
.subckt bor33 VDD VSS RESET_N
bgood good VSS v = 0.5 * (1 + tanh((v(VDD, VSS) - trip_27 - trip_slope * (temper - 27) - trip_bow * (temper - 27)^2) / 0.005))
rgood good good_in 1k
tgood good_in VSS good_out VSS z0=1k td=3u
rgood_end good_out VSS 1k
bout drive VSS v = v(VDD, VSS) * min(1, 2 * v(good_out, VSS))
rout drive RESET_N 100
* x, y and vref stand in for the core nodes that the bench reads
rx x VSS 1k
ry y VSS 1k
rvref vref VSS 1k
.ends bor33
