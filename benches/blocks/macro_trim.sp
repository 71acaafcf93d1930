Trim-mode firings of the 64x4 macro across the code range

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* clock through a kit buffer and a 100 ohm silicided poly resistor
vclk clk_src 0 pulse(0 {vdd} {2e-09-2.5e-11} 5e-11 5e-11 {0.5*tclk-5e-11} {tclk})
xclkbuf clk_drv clk_src vbench 0 sg13g2_buf_8
xrclk clk_drv clk 0 rsil w=1u l=14u

* trm from cycle 2, every other input low
vtrm trm_src 0 pwl(0 0 {2e-09+1.5*tclk} 0 {2e-09+1.5*tclk+5e-11} {vdd} {2e-09+8.5*tclk} {vdd} {2e-09+8.5*tclk+5e-11} 0)
xbuftrm trm trm_src vbench 0 sg13g2_buf_1
vlow low_src 0 dc 0
xbuflow low low_src vbench 0 sg13g2_buf_1

* the same code on all four amplifiers, changed while clk is low: 8, 2, 13, 5, 6, 7, 9
vtc0 tc0_src 0 pwl(0 0 {2e-09+3.5*tclk} 0 {2e-09+3.5*tclk+5e-11} {vdd} {2e-09+5.5*tclk} {vdd} {2e-09+5.5*tclk+5e-11} 0 {2e-09+6.5*tclk} 0 {2e-09+6.5*tclk+5e-11} {vdd})
xbuftc0 tc0 tc0_src vbench 0 sg13g2_buf_4
vtc1 tc1_src 0 pwl(0 0 {2e-09+2.5*tclk} 0 {2e-09+2.5*tclk+5e-11} {vdd} {2e-09+3.5*tclk} {vdd} {2e-09+3.5*tclk+5e-11} 0 {2e-09+5.5*tclk} 0 {2e-09+5.5*tclk+5e-11} {vdd} {2e-09+7.5*tclk} {vdd} {2e-09+7.5*tclk+5e-11} 0)
xbuftc1 tc1 tc1_src vbench 0 sg13g2_buf_4
vtc2 tc2_src 0 pwl(0 0 {2e-09+3.5*tclk} 0 {2e-09+3.5*tclk+5e-11} {vdd} {2e-09+7.5*tclk} {vdd} {2e-09+7.5*tclk+5e-11} 0)
xbuftc2 tc2 tc2_src vbench 0 sg13g2_buf_4
vtc3 tc3_src 0 pwl(0 {vdd} {2e-09+2.5*tclk} {vdd} {2e-09+2.5*tclk+5e-11} 0 {2e-09+3.5*tclk} 0 {2e-09+3.5*tclk+5e-11} {vdd} {2e-09+4.5*tclk} {vdd} {2e-09+4.5*tclk+5e-11} 0 {2e-09+7.5*tclk} 0 {2e-09+7.5*tclk+5e-11} {vdd})
xbuftc3 tc3 tc3_src vbench 0 sg13g2_buf_4

* macro with q into 10 fF and one kit buffer
xdut clk low low low low low low low low low low low low q3 q2 q1 q0 low trm tc3 tc2 tc1 tc0 tc3 tc2 tc1 tc0 tc3 tc2 tc1 tc0 tc3 tc2 tc1 tc0 vdd vdda 0 sram64x4
xcq0 q0 0 cparasitic c=10f
xbq0 qload0 q0 vbench 0 sg13g2_buf_1
xcq1 q1 0 cparasitic c=10f
xbq1 qload1 q1 vbench 0 sg13g2_buf_1
xcq2 q2 0 cparasitic c=10f
xbq2 qload2 q2 vbench 0 sg13g2_buf_1
xcq3 q3 0 cparasitic c=10f
xbq3 qload3 q3 vbench 0 sg13g2_buf_1

.csparam tclk={tclk}
.csparam vsupply={vdd}

* macro bench tolerances, as in the read bench
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5
.include cells/array.sp
.include cells/row16.sp
.include cells/sram64x4.sp

* checkerboard start, as in the read bench
.ic v(xdut.xarray.xr0.x0.q)={0*vdd} v(xdut.xarray.xr0.x0.qb)={1*vdd} v(xdut.xarray.xr0.x1.q)={1*vdd} v(xdut.xarray.xr0.x1.qb)={0*vdd} v(xdut.xarray.xr0.x2.q)={0*vdd} v(xdut.xarray.xr0.x2.qb)={1*vdd} v(xdut.xarray.xr0.x3.q)={1*vdd} v(xdut.xarray.xr0.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr0.x4.q)={0*vdd} v(xdut.xarray.xr0.x4.qb)={1*vdd} v(xdut.xarray.xr0.x5.q)={1*vdd} v(xdut.xarray.xr0.x5.qb)={0*vdd} v(xdut.xarray.xr0.x6.q)={0*vdd} v(xdut.xarray.xr0.x6.qb)={1*vdd} v(xdut.xarray.xr0.x7.q)={1*vdd} v(xdut.xarray.xr0.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr0.x8.q)={0*vdd} v(xdut.xarray.xr0.x8.qb)={1*vdd} v(xdut.xarray.xr0.x9.q)={1*vdd} v(xdut.xarray.xr0.x9.qb)={0*vdd} v(xdut.xarray.xr0.x10.q)={0*vdd} v(xdut.xarray.xr0.x10.qb)={1*vdd} v(xdut.xarray.xr0.x11.q)={1*vdd} v(xdut.xarray.xr0.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr0.x12.q)={0*vdd} v(xdut.xarray.xr0.x12.qb)={1*vdd} v(xdut.xarray.xr0.x13.q)={1*vdd} v(xdut.xarray.xr0.x13.qb)={0*vdd} v(xdut.xarray.xr0.x14.q)={0*vdd} v(xdut.xarray.xr0.x14.qb)={1*vdd} v(xdut.xarray.xr0.x15.q)={1*vdd} v(xdut.xarray.xr0.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr1.x0.q)={1*vdd} v(xdut.xarray.xr1.x0.qb)={0*vdd} v(xdut.xarray.xr1.x1.q)={0*vdd} v(xdut.xarray.xr1.x1.qb)={1*vdd} v(xdut.xarray.xr1.x2.q)={1*vdd} v(xdut.xarray.xr1.x2.qb)={0*vdd} v(xdut.xarray.xr1.x3.q)={0*vdd} v(xdut.xarray.xr1.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr1.x4.q)={1*vdd} v(xdut.xarray.xr1.x4.qb)={0*vdd} v(xdut.xarray.xr1.x5.q)={0*vdd} v(xdut.xarray.xr1.x5.qb)={1*vdd} v(xdut.xarray.xr1.x6.q)={1*vdd} v(xdut.xarray.xr1.x6.qb)={0*vdd} v(xdut.xarray.xr1.x7.q)={0*vdd} v(xdut.xarray.xr1.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr1.x8.q)={1*vdd} v(xdut.xarray.xr1.x8.qb)={0*vdd} v(xdut.xarray.xr1.x9.q)={0*vdd} v(xdut.xarray.xr1.x9.qb)={1*vdd} v(xdut.xarray.xr1.x10.q)={1*vdd} v(xdut.xarray.xr1.x10.qb)={0*vdd} v(xdut.xarray.xr1.x11.q)={0*vdd} v(xdut.xarray.xr1.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr1.x12.q)={1*vdd} v(xdut.xarray.xr1.x12.qb)={0*vdd} v(xdut.xarray.xr1.x13.q)={0*vdd} v(xdut.xarray.xr1.x13.qb)={1*vdd} v(xdut.xarray.xr1.x14.q)={1*vdd} v(xdut.xarray.xr1.x14.qb)={0*vdd} v(xdut.xarray.xr1.x15.q)={0*vdd} v(xdut.xarray.xr1.x15.qb)={1*vdd}
.ic v(xdut.xarray.xr2.x0.q)={0*vdd} v(xdut.xarray.xr2.x0.qb)={1*vdd} v(xdut.xarray.xr2.x1.q)={1*vdd} v(xdut.xarray.xr2.x1.qb)={0*vdd} v(xdut.xarray.xr2.x2.q)={0*vdd} v(xdut.xarray.xr2.x2.qb)={1*vdd} v(xdut.xarray.xr2.x3.q)={1*vdd} v(xdut.xarray.xr2.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr2.x4.q)={0*vdd} v(xdut.xarray.xr2.x4.qb)={1*vdd} v(xdut.xarray.xr2.x5.q)={1*vdd} v(xdut.xarray.xr2.x5.qb)={0*vdd} v(xdut.xarray.xr2.x6.q)={0*vdd} v(xdut.xarray.xr2.x6.qb)={1*vdd} v(xdut.xarray.xr2.x7.q)={1*vdd} v(xdut.xarray.xr2.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr2.x8.q)={0*vdd} v(xdut.xarray.xr2.x8.qb)={1*vdd} v(xdut.xarray.xr2.x9.q)={1*vdd} v(xdut.xarray.xr2.x9.qb)={0*vdd} v(xdut.xarray.xr2.x10.q)={0*vdd} v(xdut.xarray.xr2.x10.qb)={1*vdd} v(xdut.xarray.xr2.x11.q)={1*vdd} v(xdut.xarray.xr2.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr2.x12.q)={0*vdd} v(xdut.xarray.xr2.x12.qb)={1*vdd} v(xdut.xarray.xr2.x13.q)={1*vdd} v(xdut.xarray.xr2.x13.qb)={0*vdd} v(xdut.xarray.xr2.x14.q)={0*vdd} v(xdut.xarray.xr2.x14.qb)={1*vdd} v(xdut.xarray.xr2.x15.q)={1*vdd} v(xdut.xarray.xr2.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr3.x0.q)={1*vdd} v(xdut.xarray.xr3.x0.qb)={0*vdd} v(xdut.xarray.xr3.x1.q)={0*vdd} v(xdut.xarray.xr3.x1.qb)={1*vdd} v(xdut.xarray.xr3.x2.q)={1*vdd} v(xdut.xarray.xr3.x2.qb)={0*vdd} v(xdut.xarray.xr3.x3.q)={0*vdd} v(xdut.xarray.xr3.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr3.x4.q)={1*vdd} v(xdut.xarray.xr3.x4.qb)={0*vdd} v(xdut.xarray.xr3.x5.q)={0*vdd} v(xdut.xarray.xr3.x5.qb)={1*vdd} v(xdut.xarray.xr3.x6.q)={1*vdd} v(xdut.xarray.xr3.x6.qb)={0*vdd} v(xdut.xarray.xr3.x7.q)={0*vdd} v(xdut.xarray.xr3.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr3.x8.q)={1*vdd} v(xdut.xarray.xr3.x8.qb)={0*vdd} v(xdut.xarray.xr3.x9.q)={0*vdd} v(xdut.xarray.xr3.x9.qb)={1*vdd} v(xdut.xarray.xr3.x10.q)={1*vdd} v(xdut.xarray.xr3.x10.qb)={0*vdd} v(xdut.xarray.xr3.x11.q)={0*vdd} v(xdut.xarray.xr3.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr3.x12.q)={1*vdd} v(xdut.xarray.xr3.x12.qb)={0*vdd} v(xdut.xarray.xr3.x13.q)={0*vdd} v(xdut.xarray.xr3.x13.qb)={1*vdd} v(xdut.xarray.xr3.x14.q)={1*vdd} v(xdut.xarray.xr3.x14.qb)={0*vdd} v(xdut.xarray.xr3.x15.q)={0*vdd} v(xdut.xarray.xr3.x15.qb)={1*vdd}
.ic v(xdut.xarray.xr4.x0.q)={0*vdd} v(xdut.xarray.xr4.x0.qb)={1*vdd} v(xdut.xarray.xr4.x1.q)={1*vdd} v(xdut.xarray.xr4.x1.qb)={0*vdd} v(xdut.xarray.xr4.x2.q)={0*vdd} v(xdut.xarray.xr4.x2.qb)={1*vdd} v(xdut.xarray.xr4.x3.q)={1*vdd} v(xdut.xarray.xr4.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr4.x4.q)={0*vdd} v(xdut.xarray.xr4.x4.qb)={1*vdd} v(xdut.xarray.xr4.x5.q)={1*vdd} v(xdut.xarray.xr4.x5.qb)={0*vdd} v(xdut.xarray.xr4.x6.q)={0*vdd} v(xdut.xarray.xr4.x6.qb)={1*vdd} v(xdut.xarray.xr4.x7.q)={1*vdd} v(xdut.xarray.xr4.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr4.x8.q)={0*vdd} v(xdut.xarray.xr4.x8.qb)={1*vdd} v(xdut.xarray.xr4.x9.q)={1*vdd} v(xdut.xarray.xr4.x9.qb)={0*vdd} v(xdut.xarray.xr4.x10.q)={0*vdd} v(xdut.xarray.xr4.x10.qb)={1*vdd} v(xdut.xarray.xr4.x11.q)={1*vdd} v(xdut.xarray.xr4.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr4.x12.q)={0*vdd} v(xdut.xarray.xr4.x12.qb)={1*vdd} v(xdut.xarray.xr4.x13.q)={1*vdd} v(xdut.xarray.xr4.x13.qb)={0*vdd} v(xdut.xarray.xr4.x14.q)={0*vdd} v(xdut.xarray.xr4.x14.qb)={1*vdd} v(xdut.xarray.xr4.x15.q)={1*vdd} v(xdut.xarray.xr4.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr5.x0.q)={1*vdd} v(xdut.xarray.xr5.x0.qb)={0*vdd} v(xdut.xarray.xr5.x1.q)={0*vdd} v(xdut.xarray.xr5.x1.qb)={1*vdd} v(xdut.xarray.xr5.x2.q)={1*vdd} v(xdut.xarray.xr5.x2.qb)={0*vdd} v(xdut.xarray.xr5.x3.q)={0*vdd} v(xdut.xarray.xr5.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr5.x4.q)={1*vdd} v(xdut.xarray.xr5.x4.qb)={0*vdd} v(xdut.xarray.xr5.x5.q)={0*vdd} v(xdut.xarray.xr5.x5.qb)={1*vdd} v(xdut.xarray.xr5.x6.q)={1*vdd} v(xdut.xarray.xr5.x6.qb)={0*vdd} v(xdut.xarray.xr5.x7.q)={0*vdd} v(xdut.xarray.xr5.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr5.x8.q)={1*vdd} v(xdut.xarray.xr5.x8.qb)={0*vdd} v(xdut.xarray.xr5.x9.q)={0*vdd} v(xdut.xarray.xr5.x9.qb)={1*vdd} v(xdut.xarray.xr5.x10.q)={1*vdd} v(xdut.xarray.xr5.x10.qb)={0*vdd} v(xdut.xarray.xr5.x11.q)={0*vdd} v(xdut.xarray.xr5.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr5.x12.q)={1*vdd} v(xdut.xarray.xr5.x12.qb)={0*vdd} v(xdut.xarray.xr5.x13.q)={0*vdd} v(xdut.xarray.xr5.x13.qb)={1*vdd} v(xdut.xarray.xr5.x14.q)={1*vdd} v(xdut.xarray.xr5.x14.qb)={0*vdd} v(xdut.xarray.xr5.x15.q)={0*vdd} v(xdut.xarray.xr5.x15.qb)={1*vdd}
.ic v(xdut.xarray.xr6.x0.q)={0*vdd} v(xdut.xarray.xr6.x0.qb)={1*vdd} v(xdut.xarray.xr6.x1.q)={1*vdd} v(xdut.xarray.xr6.x1.qb)={0*vdd} v(xdut.xarray.xr6.x2.q)={0*vdd} v(xdut.xarray.xr6.x2.qb)={1*vdd} v(xdut.xarray.xr6.x3.q)={1*vdd} v(xdut.xarray.xr6.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr6.x4.q)={0*vdd} v(xdut.xarray.xr6.x4.qb)={1*vdd} v(xdut.xarray.xr6.x5.q)={1*vdd} v(xdut.xarray.xr6.x5.qb)={0*vdd} v(xdut.xarray.xr6.x6.q)={0*vdd} v(xdut.xarray.xr6.x6.qb)={1*vdd} v(xdut.xarray.xr6.x7.q)={1*vdd} v(xdut.xarray.xr6.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr6.x8.q)={0*vdd} v(xdut.xarray.xr6.x8.qb)={1*vdd} v(xdut.xarray.xr6.x9.q)={1*vdd} v(xdut.xarray.xr6.x9.qb)={0*vdd} v(xdut.xarray.xr6.x10.q)={0*vdd} v(xdut.xarray.xr6.x10.qb)={1*vdd} v(xdut.xarray.xr6.x11.q)={1*vdd} v(xdut.xarray.xr6.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr6.x12.q)={0*vdd} v(xdut.xarray.xr6.x12.qb)={1*vdd} v(xdut.xarray.xr6.x13.q)={1*vdd} v(xdut.xarray.xr6.x13.qb)={0*vdd} v(xdut.xarray.xr6.x14.q)={0*vdd} v(xdut.xarray.xr6.x14.qb)={1*vdd} v(xdut.xarray.xr6.x15.q)={1*vdd} v(xdut.xarray.xr6.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr7.x0.q)={1*vdd} v(xdut.xarray.xr7.x0.qb)={0*vdd} v(xdut.xarray.xr7.x1.q)={0*vdd} v(xdut.xarray.xr7.x1.qb)={1*vdd} v(xdut.xarray.xr7.x2.q)={1*vdd} v(xdut.xarray.xr7.x2.qb)={0*vdd} v(xdut.xarray.xr7.x3.q)={0*vdd} v(xdut.xarray.xr7.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr7.x4.q)={1*vdd} v(xdut.xarray.xr7.x4.qb)={0*vdd} v(xdut.xarray.xr7.x5.q)={0*vdd} v(xdut.xarray.xr7.x5.qb)={1*vdd} v(xdut.xarray.xr7.x6.q)={1*vdd} v(xdut.xarray.xr7.x6.qb)={0*vdd} v(xdut.xarray.xr7.x7.q)={0*vdd} v(xdut.xarray.xr7.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr7.x8.q)={1*vdd} v(xdut.xarray.xr7.x8.qb)={0*vdd} v(xdut.xarray.xr7.x9.q)={0*vdd} v(xdut.xarray.xr7.x9.qb)={1*vdd} v(xdut.xarray.xr7.x10.q)={1*vdd} v(xdut.xarray.xr7.x10.qb)={0*vdd} v(xdut.xarray.xr7.x11.q)={0*vdd} v(xdut.xarray.xr7.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr7.x12.q)={1*vdd} v(xdut.xarray.xr7.x12.qb)={0*vdd} v(xdut.xarray.xr7.x13.q)={0*vdd} v(xdut.xarray.xr7.x13.qb)={1*vdd} v(xdut.xarray.xr7.x14.q)={1*vdd} v(xdut.xarray.xr7.x14.qb)={0*vdd} v(xdut.xarray.xr7.x15.q)={0*vdd} v(xdut.xarray.xr7.x15.qb)={1*vdd}
.ic v(xdut.xarray.xr8.x0.q)={0*vdd} v(xdut.xarray.xr8.x0.qb)={1*vdd} v(xdut.xarray.xr8.x1.q)={1*vdd} v(xdut.xarray.xr8.x1.qb)={0*vdd} v(xdut.xarray.xr8.x2.q)={0*vdd} v(xdut.xarray.xr8.x2.qb)={1*vdd} v(xdut.xarray.xr8.x3.q)={1*vdd} v(xdut.xarray.xr8.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr8.x4.q)={0*vdd} v(xdut.xarray.xr8.x4.qb)={1*vdd} v(xdut.xarray.xr8.x5.q)={1*vdd} v(xdut.xarray.xr8.x5.qb)={0*vdd} v(xdut.xarray.xr8.x6.q)={0*vdd} v(xdut.xarray.xr8.x6.qb)={1*vdd} v(xdut.xarray.xr8.x7.q)={1*vdd} v(xdut.xarray.xr8.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr8.x8.q)={0*vdd} v(xdut.xarray.xr8.x8.qb)={1*vdd} v(xdut.xarray.xr8.x9.q)={1*vdd} v(xdut.xarray.xr8.x9.qb)={0*vdd} v(xdut.xarray.xr8.x10.q)={0*vdd} v(xdut.xarray.xr8.x10.qb)={1*vdd} v(xdut.xarray.xr8.x11.q)={1*vdd} v(xdut.xarray.xr8.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr8.x12.q)={0*vdd} v(xdut.xarray.xr8.x12.qb)={1*vdd} v(xdut.xarray.xr8.x13.q)={1*vdd} v(xdut.xarray.xr8.x13.qb)={0*vdd} v(xdut.xarray.xr8.x14.q)={0*vdd} v(xdut.xarray.xr8.x14.qb)={1*vdd} v(xdut.xarray.xr8.x15.q)={1*vdd} v(xdut.xarray.xr8.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr9.x0.q)={1*vdd} v(xdut.xarray.xr9.x0.qb)={0*vdd} v(xdut.xarray.xr9.x1.q)={0*vdd} v(xdut.xarray.xr9.x1.qb)={1*vdd} v(xdut.xarray.xr9.x2.q)={1*vdd} v(xdut.xarray.xr9.x2.qb)={0*vdd} v(xdut.xarray.xr9.x3.q)={0*vdd} v(xdut.xarray.xr9.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr9.x4.q)={1*vdd} v(xdut.xarray.xr9.x4.qb)={0*vdd} v(xdut.xarray.xr9.x5.q)={0*vdd} v(xdut.xarray.xr9.x5.qb)={1*vdd} v(xdut.xarray.xr9.x6.q)={1*vdd} v(xdut.xarray.xr9.x6.qb)={0*vdd} v(xdut.xarray.xr9.x7.q)={0*vdd} v(xdut.xarray.xr9.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr9.x8.q)={1*vdd} v(xdut.xarray.xr9.x8.qb)={0*vdd} v(xdut.xarray.xr9.x9.q)={0*vdd} v(xdut.xarray.xr9.x9.qb)={1*vdd} v(xdut.xarray.xr9.x10.q)={1*vdd} v(xdut.xarray.xr9.x10.qb)={0*vdd} v(xdut.xarray.xr9.x11.q)={0*vdd} v(xdut.xarray.xr9.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr9.x12.q)={1*vdd} v(xdut.xarray.xr9.x12.qb)={0*vdd} v(xdut.xarray.xr9.x13.q)={0*vdd} v(xdut.xarray.xr9.x13.qb)={1*vdd} v(xdut.xarray.xr9.x14.q)={1*vdd} v(xdut.xarray.xr9.x14.qb)={0*vdd} v(xdut.xarray.xr9.x15.q)={0*vdd} v(xdut.xarray.xr9.x15.qb)={1*vdd}
.ic v(xdut.xarray.xr10.x0.q)={0*vdd} v(xdut.xarray.xr10.x0.qb)={1*vdd} v(xdut.xarray.xr10.x1.q)={1*vdd} v(xdut.xarray.xr10.x1.qb)={0*vdd} v(xdut.xarray.xr10.x2.q)={0*vdd} v(xdut.xarray.xr10.x2.qb)={1*vdd} v(xdut.xarray.xr10.x3.q)={1*vdd} v(xdut.xarray.xr10.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr10.x4.q)={0*vdd} v(xdut.xarray.xr10.x4.qb)={1*vdd} v(xdut.xarray.xr10.x5.q)={1*vdd} v(xdut.xarray.xr10.x5.qb)={0*vdd} v(xdut.xarray.xr10.x6.q)={0*vdd} v(xdut.xarray.xr10.x6.qb)={1*vdd} v(xdut.xarray.xr10.x7.q)={1*vdd} v(xdut.xarray.xr10.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr10.x8.q)={0*vdd} v(xdut.xarray.xr10.x8.qb)={1*vdd} v(xdut.xarray.xr10.x9.q)={1*vdd} v(xdut.xarray.xr10.x9.qb)={0*vdd} v(xdut.xarray.xr10.x10.q)={0*vdd} v(xdut.xarray.xr10.x10.qb)={1*vdd} v(xdut.xarray.xr10.x11.q)={1*vdd} v(xdut.xarray.xr10.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr10.x12.q)={0*vdd} v(xdut.xarray.xr10.x12.qb)={1*vdd} v(xdut.xarray.xr10.x13.q)={1*vdd} v(xdut.xarray.xr10.x13.qb)={0*vdd} v(xdut.xarray.xr10.x14.q)={0*vdd} v(xdut.xarray.xr10.x14.qb)={1*vdd} v(xdut.xarray.xr10.x15.q)={1*vdd} v(xdut.xarray.xr10.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr11.x0.q)={1*vdd} v(xdut.xarray.xr11.x0.qb)={0*vdd} v(xdut.xarray.xr11.x1.q)={0*vdd} v(xdut.xarray.xr11.x1.qb)={1*vdd} v(xdut.xarray.xr11.x2.q)={1*vdd} v(xdut.xarray.xr11.x2.qb)={0*vdd} v(xdut.xarray.xr11.x3.q)={0*vdd} v(xdut.xarray.xr11.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr11.x4.q)={1*vdd} v(xdut.xarray.xr11.x4.qb)={0*vdd} v(xdut.xarray.xr11.x5.q)={0*vdd} v(xdut.xarray.xr11.x5.qb)={1*vdd} v(xdut.xarray.xr11.x6.q)={1*vdd} v(xdut.xarray.xr11.x6.qb)={0*vdd} v(xdut.xarray.xr11.x7.q)={0*vdd} v(xdut.xarray.xr11.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr11.x8.q)={1*vdd} v(xdut.xarray.xr11.x8.qb)={0*vdd} v(xdut.xarray.xr11.x9.q)={0*vdd} v(xdut.xarray.xr11.x9.qb)={1*vdd} v(xdut.xarray.xr11.x10.q)={1*vdd} v(xdut.xarray.xr11.x10.qb)={0*vdd} v(xdut.xarray.xr11.x11.q)={0*vdd} v(xdut.xarray.xr11.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr11.x12.q)={1*vdd} v(xdut.xarray.xr11.x12.qb)={0*vdd} v(xdut.xarray.xr11.x13.q)={0*vdd} v(xdut.xarray.xr11.x13.qb)={1*vdd} v(xdut.xarray.xr11.x14.q)={1*vdd} v(xdut.xarray.xr11.x14.qb)={0*vdd} v(xdut.xarray.xr11.x15.q)={0*vdd} v(xdut.xarray.xr11.x15.qb)={1*vdd}
.ic v(xdut.xarray.xr12.x0.q)={0*vdd} v(xdut.xarray.xr12.x0.qb)={1*vdd} v(xdut.xarray.xr12.x1.q)={1*vdd} v(xdut.xarray.xr12.x1.qb)={0*vdd} v(xdut.xarray.xr12.x2.q)={0*vdd} v(xdut.xarray.xr12.x2.qb)={1*vdd} v(xdut.xarray.xr12.x3.q)={1*vdd} v(xdut.xarray.xr12.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr12.x4.q)={0*vdd} v(xdut.xarray.xr12.x4.qb)={1*vdd} v(xdut.xarray.xr12.x5.q)={1*vdd} v(xdut.xarray.xr12.x5.qb)={0*vdd} v(xdut.xarray.xr12.x6.q)={0*vdd} v(xdut.xarray.xr12.x6.qb)={1*vdd} v(xdut.xarray.xr12.x7.q)={1*vdd} v(xdut.xarray.xr12.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr12.x8.q)={0*vdd} v(xdut.xarray.xr12.x8.qb)={1*vdd} v(xdut.xarray.xr12.x9.q)={1*vdd} v(xdut.xarray.xr12.x9.qb)={0*vdd} v(xdut.xarray.xr12.x10.q)={0*vdd} v(xdut.xarray.xr12.x10.qb)={1*vdd} v(xdut.xarray.xr12.x11.q)={1*vdd} v(xdut.xarray.xr12.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr12.x12.q)={0*vdd} v(xdut.xarray.xr12.x12.qb)={1*vdd} v(xdut.xarray.xr12.x13.q)={1*vdd} v(xdut.xarray.xr12.x13.qb)={0*vdd} v(xdut.xarray.xr12.x14.q)={0*vdd} v(xdut.xarray.xr12.x14.qb)={1*vdd} v(xdut.xarray.xr12.x15.q)={1*vdd} v(xdut.xarray.xr12.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr13.x0.q)={1*vdd} v(xdut.xarray.xr13.x0.qb)={0*vdd} v(xdut.xarray.xr13.x1.q)={0*vdd} v(xdut.xarray.xr13.x1.qb)={1*vdd} v(xdut.xarray.xr13.x2.q)={1*vdd} v(xdut.xarray.xr13.x2.qb)={0*vdd} v(xdut.xarray.xr13.x3.q)={0*vdd} v(xdut.xarray.xr13.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr13.x4.q)={1*vdd} v(xdut.xarray.xr13.x4.qb)={0*vdd} v(xdut.xarray.xr13.x5.q)={0*vdd} v(xdut.xarray.xr13.x5.qb)={1*vdd} v(xdut.xarray.xr13.x6.q)={1*vdd} v(xdut.xarray.xr13.x6.qb)={0*vdd} v(xdut.xarray.xr13.x7.q)={0*vdd} v(xdut.xarray.xr13.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr13.x8.q)={1*vdd} v(xdut.xarray.xr13.x8.qb)={0*vdd} v(xdut.xarray.xr13.x9.q)={0*vdd} v(xdut.xarray.xr13.x9.qb)={1*vdd} v(xdut.xarray.xr13.x10.q)={1*vdd} v(xdut.xarray.xr13.x10.qb)={0*vdd} v(xdut.xarray.xr13.x11.q)={0*vdd} v(xdut.xarray.xr13.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr13.x12.q)={1*vdd} v(xdut.xarray.xr13.x12.qb)={0*vdd} v(xdut.xarray.xr13.x13.q)={0*vdd} v(xdut.xarray.xr13.x13.qb)={1*vdd} v(xdut.xarray.xr13.x14.q)={1*vdd} v(xdut.xarray.xr13.x14.qb)={0*vdd} v(xdut.xarray.xr13.x15.q)={0*vdd} v(xdut.xarray.xr13.x15.qb)={1*vdd}
.ic v(xdut.xarray.xr14.x0.q)={0*vdd} v(xdut.xarray.xr14.x0.qb)={1*vdd} v(xdut.xarray.xr14.x1.q)={1*vdd} v(xdut.xarray.xr14.x1.qb)={0*vdd} v(xdut.xarray.xr14.x2.q)={0*vdd} v(xdut.xarray.xr14.x2.qb)={1*vdd} v(xdut.xarray.xr14.x3.q)={1*vdd} v(xdut.xarray.xr14.x3.qb)={0*vdd}
.ic v(xdut.xarray.xr14.x4.q)={0*vdd} v(xdut.xarray.xr14.x4.qb)={1*vdd} v(xdut.xarray.xr14.x5.q)={1*vdd} v(xdut.xarray.xr14.x5.qb)={0*vdd} v(xdut.xarray.xr14.x6.q)={0*vdd} v(xdut.xarray.xr14.x6.qb)={1*vdd} v(xdut.xarray.xr14.x7.q)={1*vdd} v(xdut.xarray.xr14.x7.qb)={0*vdd}
.ic v(xdut.xarray.xr14.x8.q)={0*vdd} v(xdut.xarray.xr14.x8.qb)={1*vdd} v(xdut.xarray.xr14.x9.q)={1*vdd} v(xdut.xarray.xr14.x9.qb)={0*vdd} v(xdut.xarray.xr14.x10.q)={0*vdd} v(xdut.xarray.xr14.x10.qb)={1*vdd} v(xdut.xarray.xr14.x11.q)={1*vdd} v(xdut.xarray.xr14.x11.qb)={0*vdd}
.ic v(xdut.xarray.xr14.x12.q)={0*vdd} v(xdut.xarray.xr14.x12.qb)={1*vdd} v(xdut.xarray.xr14.x13.q)={1*vdd} v(xdut.xarray.xr14.x13.qb)={0*vdd} v(xdut.xarray.xr14.x14.q)={0*vdd} v(xdut.xarray.xr14.x14.qb)={1*vdd} v(xdut.xarray.xr14.x15.q)={1*vdd} v(xdut.xarray.xr14.x15.qb)={0*vdd}
.ic v(xdut.xarray.xr15.x0.q)={1*vdd} v(xdut.xarray.xr15.x0.qb)={0*vdd} v(xdut.xarray.xr15.x1.q)={0*vdd} v(xdut.xarray.xr15.x1.qb)={1*vdd} v(xdut.xarray.xr15.x2.q)={1*vdd} v(xdut.xarray.xr15.x2.qb)={0*vdd} v(xdut.xarray.xr15.x3.q)={0*vdd} v(xdut.xarray.xr15.x3.qb)={1*vdd}
.ic v(xdut.xarray.xr15.x4.q)={1*vdd} v(xdut.xarray.xr15.x4.qb)={0*vdd} v(xdut.xarray.xr15.x5.q)={0*vdd} v(xdut.xarray.xr15.x5.qb)={1*vdd} v(xdut.xarray.xr15.x6.q)={1*vdd} v(xdut.xarray.xr15.x6.qb)={0*vdd} v(xdut.xarray.xr15.x7.q)={0*vdd} v(xdut.xarray.xr15.x7.qb)={1*vdd}
.ic v(xdut.xarray.xr15.x8.q)={1*vdd} v(xdut.xarray.xr15.x8.qb)={0*vdd} v(xdut.xarray.xr15.x9.q)={0*vdd} v(xdut.xarray.xr15.x9.qb)={1*vdd} v(xdut.xarray.xr15.x10.q)={1*vdd} v(xdut.xarray.xr15.x10.qb)={0*vdd} v(xdut.xarray.xr15.x11.q)={0*vdd} v(xdut.xarray.xr15.x11.qb)={1*vdd}
.ic v(xdut.xarray.xr15.x12.q)={1*vdd} v(xdut.xarray.xr15.x12.qb)={0*vdd} v(xdut.xarray.xr15.x13.q)={0*vdd} v(xdut.xarray.xr15.x13.qb)={1*vdd} v(xdut.xarray.xr15.x14.q)={1*vdd} v(xdut.xarray.xr15.x14.qb)={0*vdd} v(xdut.xarray.xr15.x15.q)={0*vdd} v(xdut.xarray.xr15.x15.qb)={1*vdd}

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.pc) v(xdut.dl0) v(xdut.dlb0)
.save v(xdut.so0) v(xdut.sob0) v(xdut.so1) v(xdut.sob1) v(xdut.so2) v(xdut.sob2) v(xdut.so3) v(xdut.sob3)
.save v(xdut.xslice0.vcl)

.control
let tstop = 2e-09 + 9*tclk
tran 200p $&tstop uic
wrdata waves.txt v(clk) v(xdut.sae) v(xdut.so0) v(xdut.sob0) v(q0) v(xdut.dl0) v(xdut.dlb0) v(xdut.xslice0.vcl)
let vdd = vsupply
let half = 0.5*vdd
let resolved = 0.8*vdd
let unresolved = 0
let history = 0
let smallest = 10
let shortest = 10
let sense0 = v(xdut.so0) - v(xdut.sob0)
let sense1 = v(xdut.so1) - v(xdut.sob1)
let sense2 = v(xdut.so2) - v(xdut.sob2)
let sense3 = v(xdut.so3) - v(xdut.sob3)

* firing of cycle 2, code 8
let edge = 2e-09 + 2*tclk
let late = edge + 0.9*tclk
meas tran fire2 when v(xdut.sae)=$&half rise=1 td=$&edge
meas tran end2 when v(xdut.sae)=$&half fall=1 td=$&fire2
let high_ns = (end2 - fire2)*1e9
if high_ns < shortest
  let shortest = high_ns
end
let probe = end2 - 20e-12
meas tran f2_0 find sense0 at=$&probe
if abs(f2_0) < smallest
  let smallest = abs(f2_0)
end
if abs(f2_0) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 2, bit 0"
end
meas tran q2_0 find v(q0) at=$&late
if (q2_0 > half) ne (f2_0 > 0)
  let history = history + 1
  echo "q0 does not follow the firing of cycle 2"
end
meas tran f2_1 find sense1 at=$&probe
if abs(f2_1) < smallest
  let smallest = abs(f2_1)
end
if abs(f2_1) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 2, bit 1"
end
meas tran q2_1 find v(q1) at=$&late
if (q2_1 > half) ne (f2_1 > 0)
  let history = history + 1
  echo "q1 does not follow the firing of cycle 2"
end
meas tran f2_2 find sense2 at=$&probe
if abs(f2_2) < smallest
  let smallest = abs(f2_2)
end
if abs(f2_2) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 2, bit 2"
end
meas tran q2_2 find v(q2) at=$&late
if (q2_2 > half) ne (f2_2 > 0)
  let history = history + 1
  echo "q2 does not follow the firing of cycle 2"
end
meas tran f2_3 find sense3 at=$&probe
if abs(f2_3) < smallest
  let smallest = abs(f2_3)
end
if abs(f2_3) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 2, bit 3"
end
meas tran q2_3 find v(q3) at=$&late
if (q2_3 > half) ne (f2_3 > 0)
  let history = history + 1
  echo "q3 does not follow the firing of cycle 2"
end
* firing of cycle 3, code 2
let edge = 2e-09 + 3*tclk
let late = edge + 0.9*tclk
meas tran fire3 when v(xdut.sae)=$&half rise=1 td=$&edge
meas tran end3 when v(xdut.sae)=$&half fall=1 td=$&fire3
let high_ns = (end3 - fire3)*1e9
if high_ns < shortest
  let shortest = high_ns
end
let probe = end3 - 20e-12
meas tran f3_0 find sense0 at=$&probe
if abs(f3_0) < smallest
  let smallest = abs(f3_0)
end
if abs(f3_0) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 3, bit 0"
end
meas tran q3_0 find v(q0) at=$&late
if (q3_0 > half) ne (f3_0 > 0)
  let history = history + 1
  echo "q0 does not follow the firing of cycle 3"
end
meas tran f3_1 find sense1 at=$&probe
if abs(f3_1) < smallest
  let smallest = abs(f3_1)
end
if abs(f3_1) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 3, bit 1"
end
meas tran q3_1 find v(q1) at=$&late
if (q3_1 > half) ne (f3_1 > 0)
  let history = history + 1
  echo "q1 does not follow the firing of cycle 3"
end
meas tran f3_2 find sense2 at=$&probe
if abs(f3_2) < smallest
  let smallest = abs(f3_2)
end
if abs(f3_2) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 3, bit 2"
end
meas tran q3_2 find v(q2) at=$&late
if (q3_2 > half) ne (f3_2 > 0)
  let history = history + 1
  echo "q2 does not follow the firing of cycle 3"
end
meas tran f3_3 find sense3 at=$&probe
if abs(f3_3) < smallest
  let smallest = abs(f3_3)
end
if abs(f3_3) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 3, bit 3"
end
meas tran q3_3 find v(q3) at=$&late
if (q3_3 > half) ne (f3_3 > 0)
  let history = history + 1
  echo "q3 does not follow the firing of cycle 3"
end
* firing of cycle 4, code 13
let edge = 2e-09 + 4*tclk
let late = edge + 0.9*tclk
meas tran fire4 when v(xdut.sae)=$&half rise=1 td=$&edge
meas tran end4 when v(xdut.sae)=$&half fall=1 td=$&fire4
let high_ns = (end4 - fire4)*1e9
if high_ns < shortest
  let shortest = high_ns
end
let probe = end4 - 20e-12
meas tran f4_0 find sense0 at=$&probe
if abs(f4_0) < smallest
  let smallest = abs(f4_0)
end
if abs(f4_0) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 4, bit 0"
end
meas tran q4_0 find v(q0) at=$&late
if (q4_0 > half) ne (f4_0 > 0)
  let history = history + 1
  echo "q0 does not follow the firing of cycle 4"
end
meas tran f4_1 find sense1 at=$&probe
if abs(f4_1) < smallest
  let smallest = abs(f4_1)
end
if abs(f4_1) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 4, bit 1"
end
meas tran q4_1 find v(q1) at=$&late
if (q4_1 > half) ne (f4_1 > 0)
  let history = history + 1
  echo "q1 does not follow the firing of cycle 4"
end
meas tran f4_2 find sense2 at=$&probe
if abs(f4_2) < smallest
  let smallest = abs(f4_2)
end
if abs(f4_2) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 4, bit 2"
end
meas tran q4_2 find v(q2) at=$&late
if (q4_2 > half) ne (f4_2 > 0)
  let history = history + 1
  echo "q2 does not follow the firing of cycle 4"
end
meas tran f4_3 find sense3 at=$&probe
if abs(f4_3) < smallest
  let smallest = abs(f4_3)
end
if abs(f4_3) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 4, bit 3"
end
meas tran q4_3 find v(q3) at=$&late
if (q4_3 > half) ne (f4_3 > 0)
  let history = history + 1
  echo "q3 does not follow the firing of cycle 4"
end
* firing of cycle 5, code 5
let edge = 2e-09 + 5*tclk
let late = edge + 0.9*tclk
meas tran fire5 when v(xdut.sae)=$&half rise=1 td=$&edge
meas tran end5 when v(xdut.sae)=$&half fall=1 td=$&fire5
let high_ns = (end5 - fire5)*1e9
if high_ns < shortest
  let shortest = high_ns
end
let probe = end5 - 20e-12
meas tran f5_0 find sense0 at=$&probe
if abs(f5_0) < smallest
  let smallest = abs(f5_0)
end
if abs(f5_0) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 5, bit 0"
end
meas tran q5_0 find v(q0) at=$&late
if (q5_0 > half) ne (f5_0 > 0)
  let history = history + 1
  echo "q0 does not follow the firing of cycle 5"
end
meas tran f5_1 find sense1 at=$&probe
if abs(f5_1) < smallest
  let smallest = abs(f5_1)
end
if abs(f5_1) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 5, bit 1"
end
meas tran q5_1 find v(q1) at=$&late
if (q5_1 > half) ne (f5_1 > 0)
  let history = history + 1
  echo "q1 does not follow the firing of cycle 5"
end
meas tran f5_2 find sense2 at=$&probe
if abs(f5_2) < smallest
  let smallest = abs(f5_2)
end
if abs(f5_2) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 5, bit 2"
end
meas tran q5_2 find v(q2) at=$&late
if (q5_2 > half) ne (f5_2 > 0)
  let history = history + 1
  echo "q2 does not follow the firing of cycle 5"
end
meas tran f5_3 find sense3 at=$&probe
if abs(f5_3) < smallest
  let smallest = abs(f5_3)
end
if abs(f5_3) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 5, bit 3"
end
meas tran q5_3 find v(q3) at=$&late
if (q5_3 > half) ne (f5_3 > 0)
  let history = history + 1
  echo "q3 does not follow the firing of cycle 5"
end
* firing of cycle 6, code 6
let edge = 2e-09 + 6*tclk
let late = edge + 0.9*tclk
meas tran fire6 when v(xdut.sae)=$&half rise=1 td=$&edge
meas tran end6 when v(xdut.sae)=$&half fall=1 td=$&fire6
let high_ns = (end6 - fire6)*1e9
if high_ns < shortest
  let shortest = high_ns
end
let probe = end6 - 20e-12
meas tran f6_0 find sense0 at=$&probe
if abs(f6_0) < smallest
  let smallest = abs(f6_0)
end
if abs(f6_0) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 6, bit 0"
end
meas tran q6_0 find v(q0) at=$&late
if (q6_0 > half) ne (f6_0 > 0)
  let history = history + 1
  echo "q0 does not follow the firing of cycle 6"
end
meas tran f6_1 find sense1 at=$&probe
if abs(f6_1) < smallest
  let smallest = abs(f6_1)
end
if abs(f6_1) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 6, bit 1"
end
meas tran q6_1 find v(q1) at=$&late
if (q6_1 > half) ne (f6_1 > 0)
  let history = history + 1
  echo "q1 does not follow the firing of cycle 6"
end
meas tran f6_2 find sense2 at=$&probe
if abs(f6_2) < smallest
  let smallest = abs(f6_2)
end
if abs(f6_2) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 6, bit 2"
end
meas tran q6_2 find v(q2) at=$&late
if (q6_2 > half) ne (f6_2 > 0)
  let history = history + 1
  echo "q2 does not follow the firing of cycle 6"
end
meas tran f6_3 find sense3 at=$&probe
if abs(f6_3) < smallest
  let smallest = abs(f6_3)
end
if abs(f6_3) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 6, bit 3"
end
meas tran q6_3 find v(q3) at=$&late
if (q6_3 > half) ne (f6_3 > 0)
  let history = history + 1
  echo "q3 does not follow the firing of cycle 6"
end
* firing of cycle 7, code 7
let edge = 2e-09 + 7*tclk
let late = edge + 0.9*tclk
meas tran fire7 when v(xdut.sae)=$&half rise=1 td=$&edge
meas tran end7 when v(xdut.sae)=$&half fall=1 td=$&fire7
let high_ns = (end7 - fire7)*1e9
if high_ns < shortest
  let shortest = high_ns
end
let probe = end7 - 20e-12
meas tran f7_0 find sense0 at=$&probe
if abs(f7_0) < smallest
  let smallest = abs(f7_0)
end
if abs(f7_0) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 7, bit 0"
end
meas tran q7_0 find v(q0) at=$&late
if (q7_0 > half) ne (f7_0 > 0)
  let history = history + 1
  echo "q0 does not follow the firing of cycle 7"
end
meas tran f7_1 find sense1 at=$&probe
if abs(f7_1) < smallest
  let smallest = abs(f7_1)
end
if abs(f7_1) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 7, bit 1"
end
meas tran q7_1 find v(q1) at=$&late
if (q7_1 > half) ne (f7_1 > 0)
  let history = history + 1
  echo "q1 does not follow the firing of cycle 7"
end
meas tran f7_2 find sense2 at=$&probe
if abs(f7_2) < smallest
  let smallest = abs(f7_2)
end
if abs(f7_2) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 7, bit 2"
end
meas tran q7_2 find v(q2) at=$&late
if (q7_2 > half) ne (f7_2 > 0)
  let history = history + 1
  echo "q2 does not follow the firing of cycle 7"
end
meas tran f7_3 find sense3 at=$&probe
if abs(f7_3) < smallest
  let smallest = abs(f7_3)
end
if abs(f7_3) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 7, bit 3"
end
meas tran q7_3 find v(q3) at=$&late
if (q7_3 > half) ne (f7_3 > 0)
  let history = history + 1
  echo "q3 does not follow the firing of cycle 7"
end
* firing of cycle 8, code 9
let edge = 2e-09 + 8*tclk
let late = edge + 0.9*tclk
meas tran fire8 when v(xdut.sae)=$&half rise=1 td=$&edge
meas tran end8 when v(xdut.sae)=$&half fall=1 td=$&fire8
let high_ns = (end8 - fire8)*1e9
if high_ns < shortest
  let shortest = high_ns
end
let probe = end8 - 20e-12
meas tran f8_0 find sense0 at=$&probe
if abs(f8_0) < smallest
  let smallest = abs(f8_0)
end
if abs(f8_0) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 8, bit 0"
end
meas tran q8_0 find v(q0) at=$&late
if (q8_0 > half) ne (f8_0 > 0)
  let history = history + 1
  echo "q0 does not follow the firing of cycle 8"
end
meas tran f8_1 find sense1 at=$&probe
if abs(f8_1) < smallest
  let smallest = abs(f8_1)
end
if abs(f8_1) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 8, bit 1"
end
meas tran q8_1 find v(q1) at=$&late
if (q8_1 > half) ne (f8_1 > 0)
  let history = history + 1
  echo "q1 does not follow the firing of cycle 8"
end
meas tran f8_2 find sense2 at=$&probe
if abs(f8_2) < smallest
  let smallest = abs(f8_2)
end
if abs(f8_2) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 8, bit 2"
end
meas tran q8_2 find v(q2) at=$&late
if (q8_2 > half) ne (f8_2 > 0)
  let history = history + 1
  echo "q2 does not follow the firing of cycle 8"
end
meas tran f8_3 find sense3 at=$&probe
if abs(f8_3) < smallest
  let smallest = abs(f8_3)
end
if abs(f8_3) < resolved
  let unresolved = unresolved + 1
  echo "unresolved firing in cycle 8, bit 3"
end
meas tran q8_3 find v(q3) at=$&late
if (q8_3 > half) ne (f8_3 > 0)
  let history = history + 1
  echo "q3 does not follow the firing of cycle 8"
end
echo "smallest_split_v = $&smallest"
echo "unresolved = $&unresolved"
echo "q_not_following = $&history"
echo "sae_high_ns = $&shortest"
.endc
.end
