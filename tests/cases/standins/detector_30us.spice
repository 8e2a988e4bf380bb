* stand-in detector: as detector_3us.spice, but RESET_N follows 30 us after the comparison
.subckt bor33 VDD VSS RESET_N
bgood good VSS v = 0.5 * (1 + tanh((v(VDD, VSS) - 2.69) / 0.005))
rgood good good_in 1k
tgood good_in VSS good_out VSS z0=1k td=30u
rgood_end good_out VSS 1k
bout drive VSS v = v(VDD, VSS) * min(1, 2 * v(good_out, VSS))
rout drive RESET_N 100
* y stands in for the core node that the bench checks
ry y VSS 1k
.ends bor33
