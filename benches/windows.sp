* cycle windows of the timing block by supply, for benches that drive the enables from sources:
* 1.62 V takes fs (the shortest of ss, sf and fs), 1.80 V tt and 1.98 V ff
* late: compare window less the 1.1 ns of the tt edge times
.param late = {vdd < 1.7 ? 0.7n : vdd < 1.9 ? 0.28n : 0}
* rdwindow: RL rise to RDLAT fall
.param rdwindow = {vdd < 1.7 ? 3.05n : vdd < 1.9 ? 2.46n : 1.82n}
