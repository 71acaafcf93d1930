Row and column decoders driving the array and the mux gates
* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* clamp stand-in for the bitlines and mux sources
xcd vcl vcl vdda vdda sg13_lv_pmos w=4u l=0.13u
xbleed vcl vdd 0 0 sg13_lv_nmos w=0.15u l=6u
xcvcl vcl 0 cparasitic c=200f

* row address: 0 in the first access, 15 in the second
va5 a5s 0 pwl(0 0 5n 0 5.1n {vdd})
va4 a4s 0 pwl(0 0 5n 0 5.1n {vdd})
va3 a3s 0 pwl(0 0 5n 0 5.1n {vdd})
va2 a2s 0 pwl(0 0 5n 0 5.1n {vdd})

* column address: 0 in the first access, 3 in the second
va1 a1s 0 pwl(0 0 5n 0 5.1n {vdd})
va0 a0s 0 pwl(0 0 5n 0 5.1n {vdd})

* enables: wle pulses of 1.5 ns, cse over each access window
vwle wles 0 pwl(0 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0 7n 0 7.1n {vdd} 8.5n {vdd} 8.6n 0)
vcse cses 0 pwl(0 0 1.5n 0 1.6n {vdd} 4n {vdd} 4.1n 0 6.5n 0 6.6n {vdd} 9n {vdd} 9.1n 0)

* drive each input through 1k and two kit inverters
ra5 a5s a5r 1k
xa5i1 a5n a5r vdd 0 sg13g2_inv_1
xa5i2 a5 a5n vdd 0 sg13g2_inv_2
ra4 a4s a4r 1k
xa4i1 a4n a4r vdd 0 sg13g2_inv_1
xa4i2 a4 a4n vdd 0 sg13g2_inv_2
ra3 a3s a3r 1k
xa3i1 a3n a3r vdd 0 sg13g2_inv_1
xa3i2 a3 a3n vdd 0 sg13g2_inv_2
ra2 a2s a2r 1k
xa2i1 a2n a2r vdd 0 sg13g2_inv_1
xa2i2 a2 a2n vdd 0 sg13g2_inv_2
ra1 a1s a1r 1k
xa1i1 a1n a1r vdd 0 sg13g2_inv_1
xa1i2 a1 a1n vdd 0 sg13g2_inv_2
ra0 a0s a0r 1k
xa0i1 a0n a0r vdd 0 sg13g2_inv_1
xa0i2 a0 a0n vdd 0 sg13g2_inv_2
rwle wles wler 1k
xwlei1 wlen wler vdd 0 sg13g2_inv_1
xwlei2 wle wlen vdd 0 sg13g2_inv_2
rcse cses cser 1k
xcsei1 csen cser vdd 0 sg13g2_inv_1
xcsei2 cse csen vdd 0 sg13g2_inv_2

* decoders under test
xrd a5 a4 a3 a2 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xcd0 a1 a0 cse cs0 cs1 cs2 cs3 vdd 0 coldec

* the whole array on the word lines, bitlines on vcl
* Tie the bitlines to vcl directly, because precharge stand-ins on each bitline slowed the
* ff transient about tenfold.
xarr vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vdda vdda vdda vdda 0 array

* each select drives eight mux gates of the slices and 80 um of wire
xm0_0 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm0_1 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm0_2 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm0_3 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm0_4 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm0_5 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm0_6 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm0_7 vcl cs0 vcl 0 sg13_lv_nmos w=1u l=0.8u
xccs0 cs0 0 cparasitic c=16f
xm1_0 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm1_1 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm1_2 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm1_3 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm1_4 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm1_5 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm1_6 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm1_7 vcl cs1 vcl 0 sg13_lv_nmos w=1u l=0.8u
xccs1 cs1 0 cparasitic c=16f
xm2_0 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm2_1 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm2_2 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm2_3 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm2_4 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm2_5 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm2_6 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm2_7 vcl cs2 vcl 0 sg13_lv_nmos w=1u l=0.8u
xccs2 cs2 0 cparasitic c=16f
xm3_0 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm3_1 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm3_2 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm3_3 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm3_4 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm3_5 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm3_6 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xm3_7 vcl cs3 vcl 0 sg13_lv_nmos w=1u l=0.8u
xccs3 cs3 0 cparasitic c=16f

* array cells hold a checkerboard
.ic v(xarr.xr0.x0.q)={vdd} v(xarr.xr0.x0.qb)=0 v(xarr.xr0.x1.q)=0 v(xarr.xr0.x1.qb)={vdd} v(xarr.xr0.x2.q)={vdd} v(xarr.xr0.x2.qb)=0
.ic v(xarr.xr0.x3.q)=0 v(xarr.xr0.x3.qb)={vdd} v(xarr.xr0.x4.q)={vdd} v(xarr.xr0.x4.qb)=0 v(xarr.xr0.x5.q)=0 v(xarr.xr0.x5.qb)={vdd}
.ic v(xarr.xr0.x6.q)={vdd} v(xarr.xr0.x6.qb)=0 v(xarr.xr0.x7.q)=0 v(xarr.xr0.x7.qb)={vdd} v(xarr.xr0.x8.q)={vdd} v(xarr.xr0.x8.qb)=0
.ic v(xarr.xr0.x9.q)=0 v(xarr.xr0.x9.qb)={vdd} v(xarr.xr0.x10.q)={vdd} v(xarr.xr0.x10.qb)=0 v(xarr.xr0.x11.q)=0 v(xarr.xr0.x11.qb)={vdd}
.ic v(xarr.xr0.x12.q)={vdd} v(xarr.xr0.x12.qb)=0 v(xarr.xr0.x13.q)=0 v(xarr.xr0.x13.qb)={vdd} v(xarr.xr0.x14.q)={vdd} v(xarr.xr0.x14.qb)=0
.ic v(xarr.xr0.x15.q)=0 v(xarr.xr0.x15.qb)={vdd} v(xarr.xr1.x0.q)=0 v(xarr.xr1.x0.qb)={vdd} v(xarr.xr1.x1.q)={vdd} v(xarr.xr1.x1.qb)=0
.ic v(xarr.xr1.x2.q)=0 v(xarr.xr1.x2.qb)={vdd} v(xarr.xr1.x3.q)={vdd} v(xarr.xr1.x3.qb)=0 v(xarr.xr1.x4.q)=0 v(xarr.xr1.x4.qb)={vdd}
.ic v(xarr.xr1.x5.q)={vdd} v(xarr.xr1.x5.qb)=0 v(xarr.xr1.x6.q)=0 v(xarr.xr1.x6.qb)={vdd} v(xarr.xr1.x7.q)={vdd} v(xarr.xr1.x7.qb)=0
.ic v(xarr.xr1.x8.q)=0 v(xarr.xr1.x8.qb)={vdd} v(xarr.xr1.x9.q)={vdd} v(xarr.xr1.x9.qb)=0 v(xarr.xr1.x10.q)=0 v(xarr.xr1.x10.qb)={vdd}
.ic v(xarr.xr1.x11.q)={vdd} v(xarr.xr1.x11.qb)=0 v(xarr.xr1.x12.q)=0 v(xarr.xr1.x12.qb)={vdd} v(xarr.xr1.x13.q)={vdd} v(xarr.xr1.x13.qb)=0
.ic v(xarr.xr1.x14.q)=0 v(xarr.xr1.x14.qb)={vdd} v(xarr.xr1.x15.q)={vdd} v(xarr.xr1.x15.qb)=0 v(xarr.xr2.x0.q)={vdd} v(xarr.xr2.x0.qb)=0
.ic v(xarr.xr2.x1.q)=0 v(xarr.xr2.x1.qb)={vdd} v(xarr.xr2.x2.q)={vdd} v(xarr.xr2.x2.qb)=0 v(xarr.xr2.x3.q)=0 v(xarr.xr2.x3.qb)={vdd}
.ic v(xarr.xr2.x4.q)={vdd} v(xarr.xr2.x4.qb)=0 v(xarr.xr2.x5.q)=0 v(xarr.xr2.x5.qb)={vdd} v(xarr.xr2.x6.q)={vdd} v(xarr.xr2.x6.qb)=0
.ic v(xarr.xr2.x7.q)=0 v(xarr.xr2.x7.qb)={vdd} v(xarr.xr2.x8.q)={vdd} v(xarr.xr2.x8.qb)=0 v(xarr.xr2.x9.q)=0 v(xarr.xr2.x9.qb)={vdd}
.ic v(xarr.xr2.x10.q)={vdd} v(xarr.xr2.x10.qb)=0 v(xarr.xr2.x11.q)=0 v(xarr.xr2.x11.qb)={vdd} v(xarr.xr2.x12.q)={vdd} v(xarr.xr2.x12.qb)=0
.ic v(xarr.xr2.x13.q)=0 v(xarr.xr2.x13.qb)={vdd} v(xarr.xr2.x14.q)={vdd} v(xarr.xr2.x14.qb)=0 v(xarr.xr2.x15.q)=0 v(xarr.xr2.x15.qb)={vdd}
.ic v(xarr.xr3.x0.q)=0 v(xarr.xr3.x0.qb)={vdd} v(xarr.xr3.x1.q)={vdd} v(xarr.xr3.x1.qb)=0 v(xarr.xr3.x2.q)=0 v(xarr.xr3.x2.qb)={vdd}
.ic v(xarr.xr3.x3.q)={vdd} v(xarr.xr3.x3.qb)=0 v(xarr.xr3.x4.q)=0 v(xarr.xr3.x4.qb)={vdd} v(xarr.xr3.x5.q)={vdd} v(xarr.xr3.x5.qb)=0
.ic v(xarr.xr3.x6.q)=0 v(xarr.xr3.x6.qb)={vdd} v(xarr.xr3.x7.q)={vdd} v(xarr.xr3.x7.qb)=0 v(xarr.xr3.x8.q)=0 v(xarr.xr3.x8.qb)={vdd}
.ic v(xarr.xr3.x9.q)={vdd} v(xarr.xr3.x9.qb)=0 v(xarr.xr3.x10.q)=0 v(xarr.xr3.x10.qb)={vdd} v(xarr.xr3.x11.q)={vdd} v(xarr.xr3.x11.qb)=0
.ic v(xarr.xr3.x12.q)=0 v(xarr.xr3.x12.qb)={vdd} v(xarr.xr3.x13.q)={vdd} v(xarr.xr3.x13.qb)=0 v(xarr.xr3.x14.q)=0 v(xarr.xr3.x14.qb)={vdd}
.ic v(xarr.xr3.x15.q)={vdd} v(xarr.xr3.x15.qb)=0 v(xarr.xr4.x0.q)={vdd} v(xarr.xr4.x0.qb)=0 v(xarr.xr4.x1.q)=0 v(xarr.xr4.x1.qb)={vdd}
.ic v(xarr.xr4.x2.q)={vdd} v(xarr.xr4.x2.qb)=0 v(xarr.xr4.x3.q)=0 v(xarr.xr4.x3.qb)={vdd} v(xarr.xr4.x4.q)={vdd} v(xarr.xr4.x4.qb)=0
.ic v(xarr.xr4.x5.q)=0 v(xarr.xr4.x5.qb)={vdd} v(xarr.xr4.x6.q)={vdd} v(xarr.xr4.x6.qb)=0 v(xarr.xr4.x7.q)=0 v(xarr.xr4.x7.qb)={vdd}
.ic v(xarr.xr4.x8.q)={vdd} v(xarr.xr4.x8.qb)=0 v(xarr.xr4.x9.q)=0 v(xarr.xr4.x9.qb)={vdd} v(xarr.xr4.x10.q)={vdd} v(xarr.xr4.x10.qb)=0
.ic v(xarr.xr4.x11.q)=0 v(xarr.xr4.x11.qb)={vdd} v(xarr.xr4.x12.q)={vdd} v(xarr.xr4.x12.qb)=0 v(xarr.xr4.x13.q)=0 v(xarr.xr4.x13.qb)={vdd}
.ic v(xarr.xr4.x14.q)={vdd} v(xarr.xr4.x14.qb)=0 v(xarr.xr4.x15.q)=0 v(xarr.xr4.x15.qb)={vdd} v(xarr.xr5.x0.q)=0 v(xarr.xr5.x0.qb)={vdd}
.ic v(xarr.xr5.x1.q)={vdd} v(xarr.xr5.x1.qb)=0 v(xarr.xr5.x2.q)=0 v(xarr.xr5.x2.qb)={vdd} v(xarr.xr5.x3.q)={vdd} v(xarr.xr5.x3.qb)=0
.ic v(xarr.xr5.x4.q)=0 v(xarr.xr5.x4.qb)={vdd} v(xarr.xr5.x5.q)={vdd} v(xarr.xr5.x5.qb)=0 v(xarr.xr5.x6.q)=0 v(xarr.xr5.x6.qb)={vdd}
.ic v(xarr.xr5.x7.q)={vdd} v(xarr.xr5.x7.qb)=0 v(xarr.xr5.x8.q)=0 v(xarr.xr5.x8.qb)={vdd} v(xarr.xr5.x9.q)={vdd} v(xarr.xr5.x9.qb)=0
.ic v(xarr.xr5.x10.q)=0 v(xarr.xr5.x10.qb)={vdd} v(xarr.xr5.x11.q)={vdd} v(xarr.xr5.x11.qb)=0 v(xarr.xr5.x12.q)=0 v(xarr.xr5.x12.qb)={vdd}
.ic v(xarr.xr5.x13.q)={vdd} v(xarr.xr5.x13.qb)=0 v(xarr.xr5.x14.q)=0 v(xarr.xr5.x14.qb)={vdd} v(xarr.xr5.x15.q)={vdd} v(xarr.xr5.x15.qb)=0
.ic v(xarr.xr6.x0.q)={vdd} v(xarr.xr6.x0.qb)=0 v(xarr.xr6.x1.q)=0 v(xarr.xr6.x1.qb)={vdd} v(xarr.xr6.x2.q)={vdd} v(xarr.xr6.x2.qb)=0
.ic v(xarr.xr6.x3.q)=0 v(xarr.xr6.x3.qb)={vdd} v(xarr.xr6.x4.q)={vdd} v(xarr.xr6.x4.qb)=0 v(xarr.xr6.x5.q)=0 v(xarr.xr6.x5.qb)={vdd}
.ic v(xarr.xr6.x6.q)={vdd} v(xarr.xr6.x6.qb)=0 v(xarr.xr6.x7.q)=0 v(xarr.xr6.x7.qb)={vdd} v(xarr.xr6.x8.q)={vdd} v(xarr.xr6.x8.qb)=0
.ic v(xarr.xr6.x9.q)=0 v(xarr.xr6.x9.qb)={vdd} v(xarr.xr6.x10.q)={vdd} v(xarr.xr6.x10.qb)=0 v(xarr.xr6.x11.q)=0 v(xarr.xr6.x11.qb)={vdd}
.ic v(xarr.xr6.x12.q)={vdd} v(xarr.xr6.x12.qb)=0 v(xarr.xr6.x13.q)=0 v(xarr.xr6.x13.qb)={vdd} v(xarr.xr6.x14.q)={vdd} v(xarr.xr6.x14.qb)=0
.ic v(xarr.xr6.x15.q)=0 v(xarr.xr6.x15.qb)={vdd} v(xarr.xr7.x0.q)=0 v(xarr.xr7.x0.qb)={vdd} v(xarr.xr7.x1.q)={vdd} v(xarr.xr7.x1.qb)=0
.ic v(xarr.xr7.x2.q)=0 v(xarr.xr7.x2.qb)={vdd} v(xarr.xr7.x3.q)={vdd} v(xarr.xr7.x3.qb)=0 v(xarr.xr7.x4.q)=0 v(xarr.xr7.x4.qb)={vdd}
.ic v(xarr.xr7.x5.q)={vdd} v(xarr.xr7.x5.qb)=0 v(xarr.xr7.x6.q)=0 v(xarr.xr7.x6.qb)={vdd} v(xarr.xr7.x7.q)={vdd} v(xarr.xr7.x7.qb)=0
.ic v(xarr.xr7.x8.q)=0 v(xarr.xr7.x8.qb)={vdd} v(xarr.xr7.x9.q)={vdd} v(xarr.xr7.x9.qb)=0 v(xarr.xr7.x10.q)=0 v(xarr.xr7.x10.qb)={vdd}
.ic v(xarr.xr7.x11.q)={vdd} v(xarr.xr7.x11.qb)=0 v(xarr.xr7.x12.q)=0 v(xarr.xr7.x12.qb)={vdd} v(xarr.xr7.x13.q)={vdd} v(xarr.xr7.x13.qb)=0
.ic v(xarr.xr7.x14.q)=0 v(xarr.xr7.x14.qb)={vdd} v(xarr.xr7.x15.q)={vdd} v(xarr.xr7.x15.qb)=0 v(xarr.xr8.x0.q)={vdd} v(xarr.xr8.x0.qb)=0
.ic v(xarr.xr8.x1.q)=0 v(xarr.xr8.x1.qb)={vdd} v(xarr.xr8.x2.q)={vdd} v(xarr.xr8.x2.qb)=0 v(xarr.xr8.x3.q)=0 v(xarr.xr8.x3.qb)={vdd}
.ic v(xarr.xr8.x4.q)={vdd} v(xarr.xr8.x4.qb)=0 v(xarr.xr8.x5.q)=0 v(xarr.xr8.x5.qb)={vdd} v(xarr.xr8.x6.q)={vdd} v(xarr.xr8.x6.qb)=0
.ic v(xarr.xr8.x7.q)=0 v(xarr.xr8.x7.qb)={vdd} v(xarr.xr8.x8.q)={vdd} v(xarr.xr8.x8.qb)=0 v(xarr.xr8.x9.q)=0 v(xarr.xr8.x9.qb)={vdd}
.ic v(xarr.xr8.x10.q)={vdd} v(xarr.xr8.x10.qb)=0 v(xarr.xr8.x11.q)=0 v(xarr.xr8.x11.qb)={vdd} v(xarr.xr8.x12.q)={vdd} v(xarr.xr8.x12.qb)=0
.ic v(xarr.xr8.x13.q)=0 v(xarr.xr8.x13.qb)={vdd} v(xarr.xr8.x14.q)={vdd} v(xarr.xr8.x14.qb)=0 v(xarr.xr8.x15.q)=0 v(xarr.xr8.x15.qb)={vdd}
.ic v(xarr.xr9.x0.q)=0 v(xarr.xr9.x0.qb)={vdd} v(xarr.xr9.x1.q)={vdd} v(xarr.xr9.x1.qb)=0 v(xarr.xr9.x2.q)=0 v(xarr.xr9.x2.qb)={vdd}
.ic v(xarr.xr9.x3.q)={vdd} v(xarr.xr9.x3.qb)=0 v(xarr.xr9.x4.q)=0 v(xarr.xr9.x4.qb)={vdd} v(xarr.xr9.x5.q)={vdd} v(xarr.xr9.x5.qb)=0
.ic v(xarr.xr9.x6.q)=0 v(xarr.xr9.x6.qb)={vdd} v(xarr.xr9.x7.q)={vdd} v(xarr.xr9.x7.qb)=0 v(xarr.xr9.x8.q)=0 v(xarr.xr9.x8.qb)={vdd}
.ic v(xarr.xr9.x9.q)={vdd} v(xarr.xr9.x9.qb)=0 v(xarr.xr9.x10.q)=0 v(xarr.xr9.x10.qb)={vdd} v(xarr.xr9.x11.q)={vdd} v(xarr.xr9.x11.qb)=0
.ic v(xarr.xr9.x12.q)=0 v(xarr.xr9.x12.qb)={vdd} v(xarr.xr9.x13.q)={vdd} v(xarr.xr9.x13.qb)=0 v(xarr.xr9.x14.q)=0 v(xarr.xr9.x14.qb)={vdd}
.ic v(xarr.xr9.x15.q)={vdd} v(xarr.xr9.x15.qb)=0 v(xarr.xr10.x0.q)={vdd} v(xarr.xr10.x0.qb)=0 v(xarr.xr10.x1.q)=0 v(xarr.xr10.x1.qb)={vdd}
.ic v(xarr.xr10.x2.q)={vdd} v(xarr.xr10.x2.qb)=0 v(xarr.xr10.x3.q)=0 v(xarr.xr10.x3.qb)={vdd} v(xarr.xr10.x4.q)={vdd} v(xarr.xr10.x4.qb)=0
.ic v(xarr.xr10.x5.q)=0 v(xarr.xr10.x5.qb)={vdd} v(xarr.xr10.x6.q)={vdd} v(xarr.xr10.x6.qb)=0 v(xarr.xr10.x7.q)=0 v(xarr.xr10.x7.qb)={vdd}
.ic v(xarr.xr10.x8.q)={vdd} v(xarr.xr10.x8.qb)=0 v(xarr.xr10.x9.q)=0 v(xarr.xr10.x9.qb)={vdd} v(xarr.xr10.x10.q)={vdd} v(xarr.xr10.x10.qb)=0
.ic v(xarr.xr10.x11.q)=0 v(xarr.xr10.x11.qb)={vdd} v(xarr.xr10.x12.q)={vdd} v(xarr.xr10.x12.qb)=0 v(xarr.xr10.x13.q)=0 v(xarr.xr10.x13.qb)={vdd}
.ic v(xarr.xr10.x14.q)={vdd} v(xarr.xr10.x14.qb)=0 v(xarr.xr10.x15.q)=0 v(xarr.xr10.x15.qb)={vdd} v(xarr.xr11.x0.q)=0 v(xarr.xr11.x0.qb)={vdd}
.ic v(xarr.xr11.x1.q)={vdd} v(xarr.xr11.x1.qb)=0 v(xarr.xr11.x2.q)=0 v(xarr.xr11.x2.qb)={vdd} v(xarr.xr11.x3.q)={vdd} v(xarr.xr11.x3.qb)=0
.ic v(xarr.xr11.x4.q)=0 v(xarr.xr11.x4.qb)={vdd} v(xarr.xr11.x5.q)={vdd} v(xarr.xr11.x5.qb)=0 v(xarr.xr11.x6.q)=0 v(xarr.xr11.x6.qb)={vdd}
.ic v(xarr.xr11.x7.q)={vdd} v(xarr.xr11.x7.qb)=0 v(xarr.xr11.x8.q)=0 v(xarr.xr11.x8.qb)={vdd} v(xarr.xr11.x9.q)={vdd} v(xarr.xr11.x9.qb)=0
.ic v(xarr.xr11.x10.q)=0 v(xarr.xr11.x10.qb)={vdd} v(xarr.xr11.x11.q)={vdd} v(xarr.xr11.x11.qb)=0 v(xarr.xr11.x12.q)=0 v(xarr.xr11.x12.qb)={vdd}
.ic v(xarr.xr11.x13.q)={vdd} v(xarr.xr11.x13.qb)=0 v(xarr.xr11.x14.q)=0 v(xarr.xr11.x14.qb)={vdd} v(xarr.xr11.x15.q)={vdd} v(xarr.xr11.x15.qb)=0
.ic v(xarr.xr12.x0.q)={vdd} v(xarr.xr12.x0.qb)=0 v(xarr.xr12.x1.q)=0 v(xarr.xr12.x1.qb)={vdd} v(xarr.xr12.x2.q)={vdd} v(xarr.xr12.x2.qb)=0
.ic v(xarr.xr12.x3.q)=0 v(xarr.xr12.x3.qb)={vdd} v(xarr.xr12.x4.q)={vdd} v(xarr.xr12.x4.qb)=0 v(xarr.xr12.x5.q)=0 v(xarr.xr12.x5.qb)={vdd}
.ic v(xarr.xr12.x6.q)={vdd} v(xarr.xr12.x6.qb)=0 v(xarr.xr12.x7.q)=0 v(xarr.xr12.x7.qb)={vdd} v(xarr.xr12.x8.q)={vdd} v(xarr.xr12.x8.qb)=0
.ic v(xarr.xr12.x9.q)=0 v(xarr.xr12.x9.qb)={vdd} v(xarr.xr12.x10.q)={vdd} v(xarr.xr12.x10.qb)=0 v(xarr.xr12.x11.q)=0 v(xarr.xr12.x11.qb)={vdd}
.ic v(xarr.xr12.x12.q)={vdd} v(xarr.xr12.x12.qb)=0 v(xarr.xr12.x13.q)=0 v(xarr.xr12.x13.qb)={vdd} v(xarr.xr12.x14.q)={vdd} v(xarr.xr12.x14.qb)=0
.ic v(xarr.xr12.x15.q)=0 v(xarr.xr12.x15.qb)={vdd} v(xarr.xr13.x0.q)=0 v(xarr.xr13.x0.qb)={vdd} v(xarr.xr13.x1.q)={vdd} v(xarr.xr13.x1.qb)=0
.ic v(xarr.xr13.x2.q)=0 v(xarr.xr13.x2.qb)={vdd} v(xarr.xr13.x3.q)={vdd} v(xarr.xr13.x3.qb)=0 v(xarr.xr13.x4.q)=0 v(xarr.xr13.x4.qb)={vdd}
.ic v(xarr.xr13.x5.q)={vdd} v(xarr.xr13.x5.qb)=0 v(xarr.xr13.x6.q)=0 v(xarr.xr13.x6.qb)={vdd} v(xarr.xr13.x7.q)={vdd} v(xarr.xr13.x7.qb)=0
.ic v(xarr.xr13.x8.q)=0 v(xarr.xr13.x8.qb)={vdd} v(xarr.xr13.x9.q)={vdd} v(xarr.xr13.x9.qb)=0 v(xarr.xr13.x10.q)=0 v(xarr.xr13.x10.qb)={vdd}
.ic v(xarr.xr13.x11.q)={vdd} v(xarr.xr13.x11.qb)=0 v(xarr.xr13.x12.q)=0 v(xarr.xr13.x12.qb)={vdd} v(xarr.xr13.x13.q)={vdd} v(xarr.xr13.x13.qb)=0
.ic v(xarr.xr13.x14.q)=0 v(xarr.xr13.x14.qb)={vdd} v(xarr.xr13.x15.q)={vdd} v(xarr.xr13.x15.qb)=0 v(xarr.xr14.x0.q)={vdd} v(xarr.xr14.x0.qb)=0
.ic v(xarr.xr14.x1.q)=0 v(xarr.xr14.x1.qb)={vdd} v(xarr.xr14.x2.q)={vdd} v(xarr.xr14.x2.qb)=0 v(xarr.xr14.x3.q)=0 v(xarr.xr14.x3.qb)={vdd}
.ic v(xarr.xr14.x4.q)={vdd} v(xarr.xr14.x4.qb)=0 v(xarr.xr14.x5.q)=0 v(xarr.xr14.x5.qb)={vdd} v(xarr.xr14.x6.q)={vdd} v(xarr.xr14.x6.qb)=0
.ic v(xarr.xr14.x7.q)=0 v(xarr.xr14.x7.qb)={vdd} v(xarr.xr14.x8.q)={vdd} v(xarr.xr14.x8.qb)=0 v(xarr.xr14.x9.q)=0 v(xarr.xr14.x9.qb)={vdd}
.ic v(xarr.xr14.x10.q)={vdd} v(xarr.xr14.x10.qb)=0 v(xarr.xr14.x11.q)=0 v(xarr.xr14.x11.qb)={vdd} v(xarr.xr14.x12.q)={vdd} v(xarr.xr14.x12.qb)=0
.ic v(xarr.xr14.x13.q)=0 v(xarr.xr14.x13.qb)={vdd} v(xarr.xr14.x14.q)={vdd} v(xarr.xr14.x14.qb)=0 v(xarr.xr14.x15.q)=0 v(xarr.xr14.x15.qb)={vdd}
.ic v(xarr.xr15.x0.q)=0 v(xarr.xr15.x0.qb)={vdd} v(xarr.xr15.x1.q)={vdd} v(xarr.xr15.x1.qb)=0 v(xarr.xr15.x2.q)=0 v(xarr.xr15.x2.qb)={vdd}
.ic v(xarr.xr15.x3.q)={vdd} v(xarr.xr15.x3.qb)=0 v(xarr.xr15.x4.q)=0 v(xarr.xr15.x4.qb)={vdd} v(xarr.xr15.x5.q)={vdd} v(xarr.xr15.x5.qb)=0
.ic v(xarr.xr15.x6.q)=0 v(xarr.xr15.x6.qb)={vdd} v(xarr.xr15.x7.q)={vdd} v(xarr.xr15.x7.qb)=0 v(xarr.xr15.x8.q)=0 v(xarr.xr15.x8.qb)={vdd}
.ic v(xarr.xr15.x9.q)={vdd} v(xarr.xr15.x9.qb)=0 v(xarr.xr15.x10.q)=0 v(xarr.xr15.x10.qb)={vdd} v(xarr.xr15.x11.q)={vdd} v(xarr.xr15.x11.qb)=0
.ic v(xarr.xr15.x12.q)=0 v(xarr.xr15.x12.qb)={vdd} v(xarr.xr15.x13.q)={vdd} v(xarr.xr15.x13.qb)=0 v(xarr.xr15.x14.q)=0 v(xarr.xr15.x14.qb)={vdd}
.ic v(xarr.xr15.x15.q)={vdd} v(xarr.xr15.x15.qb)=0

.control
save v(vdd) v(wle) v(cse) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(cs0) v(cs1) v(cs2) v(cs3)
tran 5p 10n
let half = v(vdd)[0]/2

* word-line rise after wle, rows 0 and 15
meas tran twle0 when v(wle)=$&half rise=1
meas tran twl0 when v(wl0)=$&half rise=1
meas tran twle1 when v(wle)=$&half rise=2
meas tran twl15 when v(wl15)=$&half rise=1
let wl0_ns = (twl0 - twle0)*1e9
let wl15_ns = (twl15 - twle1)*1e9
echo "dec_wl0_ns = $&wl0_ns"
echo "dec_wl15_ns = $&wl15_ns"

* word-line fall after wle falls
meas tran twlef when v(wle)=$&half fall=1
meas tran twl0f when v(wl0)=$&half fall=1
let wl0_fall_ns = (twl0f - twlef)*1e9
echo "dec_wl0_fall_ns = $&wl0_fall_ns"

* column select rise after cse
meas tran tcse0 when v(cse)=$&half rise=1
meas tran tcs0 when v(cs0)=$&half rise=1
meas tran tcse1 when v(cse)=$&half rise=2
meas tran tcs3 when v(cs3)=$&half rise=1
let cs0_ns = (tcs0 - tcse0)*1e9
let cs3_ns = (tcs3 - tcse1)*1e9
echo "dec_cs0_ns = $&cs0_ns"
echo "dec_cs3_ns = $&cs3_ns"

* highest level on any line that is never selected, or selected in the other access
meas tran wl0_other max v(wl0) from=5n to=10n
meas tran wl15_other max v(wl15) from=0 to=5n
meas tran cs0_other max v(cs0) from=5n to=10n
meas tran cs3_other max v(cs3) from=0 to=5n
let glitch = max(wl0_other, wl15_other)
let glitch = max(glitch, vecmax(v(cs1)))
let glitch = max(glitch, vecmax(v(cs2)))
let glitch = max(glitch, cs0_other)
let glitch = max(glitch, cs3_other)
let glitch = max(glitch, vecmax(v(wl1)))
let glitch = max(glitch, vecmax(v(wl2)))
let glitch = max(glitch, vecmax(v(wl3)))
let glitch = max(glitch, vecmax(v(wl4)))
let glitch = max(glitch, vecmax(v(wl5)))
let glitch = max(glitch, vecmax(v(wl6)))
let glitch = max(glitch, vecmax(v(wl7)))
let glitch = max(glitch, vecmax(v(wl8)))
let glitch = max(glitch, vecmax(v(wl9)))
let glitch = max(glitch, vecmax(v(wl10)))
let glitch = max(glitch, vecmax(v(wl11)))
let glitch = max(glitch, vecmax(v(wl12)))
let glitch = max(glitch, vecmax(v(wl13)))
let glitch = max(glitch, vecmax(v(wl14)))
echo "dec_glitch_v = $&glitch"
.endc
.end
