* dvbe: delta VBE of the bipolar array of 4x4 tiles at equal currents of 0.3 uA per Q1 unit

.param iunit = 0.3u
.param tiles = 16

xdut e1 e2 0 0 vdd bipolar_array_4x4
vdd vdd 0 {vdd}
iq1 0 e1 {iunit*tiles}
iq2 0 e2 {iunit*tiles}

.include dvbe_measure.inc
.end
