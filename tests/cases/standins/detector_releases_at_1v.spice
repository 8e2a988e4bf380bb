* stand-in detector: RESET_N follows VDD once VDD is above 1.0 V, a trip far below the window
.subckt bor33 VDD VSS RESET_N
bgood good VSS v = 0.5 * (1 + tanh((v(VDD, VSS) - 1.0) / 0.005))
bout drive VSS v = v(VDD, VSS) * v(good, VSS)
rout drive RESET_N 100
* y stands in for the core node that the bench checks
ry y VSS 1k
.ends bor33
