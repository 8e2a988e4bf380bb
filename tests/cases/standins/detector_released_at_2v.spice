* stand-in detector: as detector_3us.spice, but RESET_N is released 30 us after VDD has entered 1.9 to 2.1 V
.subckt bor33 VDD VSS RESET_N
bgood good VSS v = 0.5 * (1 + tanh((v(VDD, VSS) - 2.69) / 0.005))
rgood good good_in 1k
tgood good_in VSS good_out VSS z0=1k td=3u
rgood_end good_out VSS 1k
bband band VSS v = 0.25 * (1 + tanh((v(VDD, VSS) - 1.9) / 0.005)) * (1 + tanh((2.1 - v(VDD, VSS)) / 0.005))
rband band band_in 1k
tband band_in VSS band_out VSS z0=1k td=30u
rband_end band_out VSS 1k
bout drive VSS v = v(VDD, VSS) * max(min(1, 2 * v(good_out, VSS)), min(1, 2 * v(band_out, VSS)) * v(band, VSS))
rout drive RESET_N 100
* y stands in for the core node that the bench checks
ry y VSS 1k
.ends bor33
