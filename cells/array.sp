* Array of sixteen rows
.subckt array bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl0 sl1 sl2 sl3 vdda vss

* rows, one per word line
xr0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 sl0 sl1 sl2 sl3 vdda vss row16
xr1 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl1 sl0 sl1 sl2 sl3 vdda vss row16
xr2 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl2 sl0 sl1 sl2 sl3 vdda vss row16
xr3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl3 sl0 sl1 sl2 sl3 vdda vss row16
xr4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl4 sl0 sl1 sl2 sl3 vdda vss row16
xr5 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl5 sl0 sl1 sl2 sl3 vdda vss row16
xr6 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl6 sl0 sl1 sl2 sl3 vdda vss row16
xr7 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl7 sl0 sl1 sl2 sl3 vdda vss row16
xr8 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl8 sl0 sl1 sl2 sl3 vdda vss row16
xr9 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl9 sl0 sl1 sl2 sl3 vdda vss row16
xr10 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl10 sl0 sl1 sl2 sl3 vdda vss row16
xr11 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl11 sl0 sl1 sl2 sl3 vdda vss row16
xr12 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl12 sl0 sl1 sl2 sl3 vdda vss row16
xr13 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl13 sl0 sl1 sl2 sl3 vdda vss row16
xr14 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl14 sl0 sl1 sl2 sl3 vdda vss row16
xr15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl15 sl0 sl1 sl2 sl3 vdda vss row16

* bitline wire, 40 um over the rows and 70 um to the slice at 0.2 fF/um
xcbl0 bl0 vss cparasitic c=22f
xcblb0 blb0 vss cparasitic c=22f
xcbl1 bl1 vss cparasitic c=22f
xcblb1 blb1 vss cparasitic c=22f
xcbl2 bl2 vss cparasitic c=22f
xcblb2 blb2 vss cparasitic c=22f
xcbl3 bl3 vss cparasitic c=22f
xcblb3 blb3 vss cparasitic c=22f
xcbl4 bl4 vss cparasitic c=22f
xcblb4 blb4 vss cparasitic c=22f
xcbl5 bl5 vss cparasitic c=22f
xcblb5 blb5 vss cparasitic c=22f
xcbl6 bl6 vss cparasitic c=22f
xcblb6 blb6 vss cparasitic c=22f
xcbl7 bl7 vss cparasitic c=22f
xcblb7 blb7 vss cparasitic c=22f
xcbl8 bl8 vss cparasitic c=22f
xcblb8 blb8 vss cparasitic c=22f
xcbl9 bl9 vss cparasitic c=22f
xcblb9 blb9 vss cparasitic c=22f
xcbl10 bl10 vss cparasitic c=22f
xcblb10 blb10 vss cparasitic c=22f
xcbl11 bl11 vss cparasitic c=22f
xcblb11 blb11 vss cparasitic c=22f
xcbl12 bl12 vss cparasitic c=22f
xcblb12 blb12 vss cparasitic c=22f
xcbl13 bl13 vss cparasitic c=22f
xcblb13 blb13 vss cparasitic c=22f
xcbl14 bl14 vss cparasitic c=22f
xcblb14 blb14 vss cparasitic c=22f
xcbl15 bl15 vss cparasitic c=22f
xcblb15 blb15 vss cparasitic c=22f

* word-line run from the decoder, 10 um
xcwl0 wl0 vss cparasitic c=2f
xcwl1 wl1 vss cparasitic c=2f
xcwl2 wl2 vss cparasitic c=2f
xcwl3 wl3 vss cparasitic c=2f
xcwl4 wl4 vss cparasitic c=2f
xcwl5 wl5 vss cparasitic c=2f
xcwl6 wl6 vss cparasitic c=2f
xcwl7 wl7 vss cparasitic c=2f
xcwl8 wl8 vss cparasitic c=2f
xcwl9 wl9 vss cparasitic c=2f
xcwl10 wl10 vss cparasitic c=2f
xcwl11 wl11 vss cparasitic c=2f
xcwl12 wl12 vss cparasitic c=2f
xcwl13 wl13 vss cparasitic c=2f
xcwl14 wl14 vss cparasitic c=2f
xcwl15 wl15 vss cparasitic c=2f

* source-line straps over the rows, 40 um
xcsl0 sl0 vss cparasitic c=8f
xcsl1 sl1 vss cparasitic c=8f
xcsl2 sl2 vss cparasitic c=8f
xcsl3 sl3 vss cparasitic c=8f
.ends
