* Macro top with one supply a block
* Bench-only copy of cells/sram64x4.sp: the same instances, with the periphery split onto its own
* supply pins and a 0 V source in series with each strobe that ctrl drives across the macro.
.subckt energy_sram64x4 clk men wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 slp trm tc0_3 tc0_2 tc0_1 tc0_0 tc1_3 tc1_2 tc1_1 tc1_0 tc2_3 tc2_2 tc2_1 tc2_0 tc3_3 tc3_2 tc3_1 tc3_0
+ vclk vreg vpc vdly vsae vctrl vrowdec vcoldec vwdrv vdout vsa vslice varray vss

* control with the ctrl groups on their own pins
xctrl clk men wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 slp trm ra5 ra4 ra3 ra2 ra1 ra0 rd3 rd2 rd1 rd0 pcd csed wled wded saed stby wake trim vclk vreg vpc vdly vsae vctrl vss energy_ctrl

* sense the charge that ctrl sends into each strobe
vipc pcd pc 0
vicse csed cse 0
viwle wled wle 0
viwde wded wde 0
visae saed sae 0

* decoders and array
xrowdec ra5 ra4 ra3 ra2 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vrowdec vss rowdec
xcoldec ra1 ra0 cse cs0 cs1 cs2 cs3 vcoldec vss coldec
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl0 sl1 sl2 sl3 varray vss array

* bit 0
xslice0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl0 pc sae stby wake trim tc0_3 tc0_2 tc0_1 tc0_0 dl0 dlb0 so0 sob0 vslice vsa vss slice
xwdrv0 rd0 wde dl0 dlb0 vwdrv vss wdrv
xdout0 so0 sob0 q0 vdout vss dout

* bit 1
xslice1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 cs0 cs1 cs2 cs3 sl1 pc sae stby wake trim tc1_3 tc1_2 tc1_1 tc1_0 dl1 dlb1 so1 sob1 vslice vsa vss slice
xwdrv1 rd1 wde dl1 dlb1 vwdrv vss wdrv
xdout1 so1 sob1 q1 vdout vss dout

* bit 2
xslice2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 cs0 cs1 cs2 cs3 sl2 pc sae stby wake trim tc2_3 tc2_2 tc2_1 tc2_0 dl2 dlb2 so2 sob2 vslice vsa vss slice
xwdrv2 rd2 wde dl2 dlb2 vwdrv vss wdrv
xdout2 so2 sob2 q2 vdout vss dout

* bit 3
xslice3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 cs0 cs1 cs2 cs3 sl3 pc sae stby wake trim tc3_3 tc3_2 tc3_1 tc3_0 dl3 dlb3 so3 sob3 vslice vsa vss slice
xwdrv3 rd3 wde dl3 dlb3 vwdrv vss wdrv
xdout3 so3 sob3 q3 vdout vss dout

* control wires across the four slices, about 60 um of Metal2 each
xwpc pc vss cparasitic c=12f
xwsae sae vss cparasitic c=12f
xwstby stby vss cparasitic c=12f
xwwake wake vss cparasitic c=12f
xwtrim trim vss cparasitic c=12f
xwwde wde vss cparasitic c=12f
xwcs0 cs0 vss cparasitic c=12f
xwcs1 cs1 vss cparasitic c=12f
xwcs2 cs2 vss cparasitic c=12f
xwcs3 cs3 vss cparasitic c=12f
.ends
