* dvbe_npn: delta VBE of the N-tile npn13G2 array, collector on base, at equal currents of 0.3 uA per Q1 unit

.param iunit = 0.3u
.param tiles = 24

xdut e1 e2 0 0 bipolar_array
iq1 0 e1 {iunit*tiles}
iq2 0 e2 {iunit*tiles}

.include dvbe_measure.inc
.end
