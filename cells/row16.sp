* Row of sixteen bitcells
.subckt row16 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl sl0 sl1 sl2 sl3 vdda vss

* cells, columns 4b to 4b+3 on sl<b>
x0 bl0 blb0 wl sl0 vdda vss bitcell
x1 bl1 blb1 wl sl0 vdda vss bitcell
x2 bl2 blb2 wl sl0 vdda vss bitcell
x3 bl3 blb3 wl sl0 vdda vss bitcell
x4 bl4 blb4 wl sl1 vdda vss bitcell
x5 bl5 blb5 wl sl1 vdda vss bitcell
x6 bl6 blb6 wl sl1 vdda vss bitcell
x7 bl7 blb7 wl sl1 vdda vss bitcell
x8 bl8 blb8 wl sl2 vdda vss bitcell
x9 bl9 blb9 wl sl2 vdda vss bitcell
x10 bl10 blb10 wl sl2 vdda vss bitcell
x11 bl11 blb11 wl sl2 vdda vss bitcell
x12 bl12 blb12 wl sl3 vdda vss bitcell
x13 bl13 blb13 wl sl3 vdda vss bitcell
x14 bl14 blb14 wl sl3 vdda vss bitcell
x15 bl15 blb15 wl sl3 vdda vss bitcell

* word-line wire, 16 cells of 1.5 um at 0.2 fF/um
xcwl wl vss cparasitic c=5f

* source-line segments, 4 cells of 1.5 um each
xcsl0 sl0 vss cparasitic c=1.2f
xcsl1 sl1 vss cparasitic c=1.2f
xcsl2 sl2 vss cparasitic c=1.2f
xcsl3 sl3 vss cparasitic c=1.2f
.ends
