Control block energy a cycle against the load of four slices

* Supplies, one a group of ctrl and one for the slices
vsclk vclk 0 {vdd}
vsreg vreg 0 {vdd}
vspc vpc 0 {vdd}
vsdly vdly 0 {vdd}
vssae vsae 0 {vdd}
vsctrl vctrl 0 {vdd}
vssa vsa 0 {vdd}
vsslice vslice 0 {vdd}
vsup vdd 0 {vdd}

* Feed the clock through 100 ohm and a kit buffer
vclk clks 0 pulse(0 {vdd} 2n 50p 50p {tclk/2-50p} {tclk})
rclk clks clkr 100
xclkb clk clkr vdd 0 sg13g2_buf_4

* Drive the inputs half a cycle ahead of each edge
vmen mens 0 pwl(0 0 {2n+1.5*tclk} 0 {2n+1.5*tclk+100p} {vdd} {2n+3.5*tclk} {vdd} {2n+3.5*tclk+100p} 0 {2n+4.5*tclk} 0 {2n+4.5*tclk+100p} {vdd} {2n+10.5*tclk} {vdd} {2n+10.5*tclk+100p} 0)
rmen mens men 1k
vwen wens 0 pwl(0 0 {2n+2.5*tclk} 0 {2n+2.5*tclk+100p} {vdd} {2n+3.5*tclk} {vdd} {2n+3.5*tclk+100p} 0 {2n+9.5*tclk} 0 {2n+9.5*tclk+100p} {vdd} {2n+10.5*tclk} {vdd} {2n+10.5*tclk+100p} 0)
rwen wens wen 1k
vslp slps 0 pwl(0 0 {2n+4.5*tclk} 0 {2n+4.5*tclk+100p} {vdd} {2n+6.5*tclk} {vdd} {2n+6.5*tclk+100p} 0)
rslp slps slp 1k
vtrm trms 0 pwl(0 0 {2n+8.5*tclk} 0 {2n+8.5*tclk+100p} {vdd} {2n+9.5*tclk} {vdd} {2n+9.5*tclk+100p} 0)
rtrm trms trm 1k
va5 a5s 0 pwl(0 0 {2n+0.5*tclk} 0 {2n+0.5*tclk+100p} {vdd} {2n+1.5*tclk} {vdd} {2n+1.5*tclk+100p} 0 {2n+2.5*tclk} 0 {2n+2.5*tclk+100p} {vdd} {2n+3.5*tclk} {vdd} {2n+3.5*tclk+100p} 0 {2n+4.5*tclk} 0 {2n+4.5*tclk+100p} {vdd} {2n+5.5*tclk} {vdd} {2n+5.5*tclk+100p} 0 {2n+6.5*tclk} 0 {2n+6.5*tclk+100p} {vdd} {2n+7.5*tclk} {vdd} {2n+7.5*tclk+100p} 0 {2n+8.5*tclk} 0 {2n+8.5*tclk+100p} {vdd} {2n+9.5*tclk} {vdd} {2n+9.5*tclk+100p} 0 {2n+10.5*tclk} 0 {2n+10.5*tclk+100p} {vdd})
ra5 a5s a5 1k
va4 a4s 0 pwl(0 {vdd} {2n+0.5*tclk} {vdd} {2n+0.5*tclk+100p} 0 {2n+1.5*tclk} 0 {2n+1.5*tclk+100p} {vdd} {2n+2.5*tclk} {vdd} {2n+2.5*tclk+100p} 0 {2n+3.5*tclk} 0 {2n+3.5*tclk+100p} {vdd} {2n+4.5*tclk} {vdd} {2n+4.5*tclk+100p} 0 {2n+5.5*tclk} 0 {2n+5.5*tclk+100p} {vdd} {2n+6.5*tclk} {vdd} {2n+6.5*tclk+100p} 0 {2n+7.5*tclk} 0 {2n+7.5*tclk+100p} {vdd} {2n+8.5*tclk} {vdd} {2n+8.5*tclk+100p} 0 {2n+9.5*tclk} 0 {2n+9.5*tclk+100p} {vdd} {2n+10.5*tclk} {vdd} {2n+10.5*tclk+100p} 0)
ra4 a4s a4 1k
va3 a3s 0 pwl(0 0 {2n+0.5*tclk} 0 {2n+0.5*tclk+100p} {vdd} {2n+1.5*tclk} {vdd} {2n+1.5*tclk+100p} 0 {2n+2.5*tclk} 0 {2n+2.5*tclk+100p} {vdd} {2n+3.5*tclk} {vdd} {2n+3.5*tclk+100p} 0 {2n+4.5*tclk} 0 {2n+4.5*tclk+100p} {vdd} {2n+5.5*tclk} {vdd} {2n+5.5*tclk+100p} 0 {2n+6.5*tclk} 0 {2n+6.5*tclk+100p} {vdd} {2n+7.5*tclk} {vdd} {2n+7.5*tclk+100p} 0 {2n+8.5*tclk} 0 {2n+8.5*tclk+100p} {vdd} {2n+9.5*tclk} {vdd} {2n+9.5*tclk+100p} 0 {2n+10.5*tclk} 0 {2n+10.5*tclk+100p} {vdd})
ra3 a3s a3 1k
va2 a2s 0 pwl(0 {vdd} {2n+0.5*tclk} {vdd} {2n+0.5*tclk+100p} 0 {2n+1.5*tclk} 0 {2n+1.5*tclk+100p} {vdd} {2n+2.5*tclk} {vdd} {2n+2.5*tclk+100p} 0 {2n+3.5*tclk} 0 {2n+3.5*tclk+100p} {vdd} {2n+4.5*tclk} {vdd} {2n+4.5*tclk+100p} 0 {2n+5.5*tclk} 0 {2n+5.5*tclk+100p} {vdd} {2n+6.5*tclk} {vdd} {2n+6.5*tclk+100p} 0 {2n+7.5*tclk} 0 {2n+7.5*tclk+100p} {vdd} {2n+8.5*tclk} {vdd} {2n+8.5*tclk+100p} 0 {2n+9.5*tclk} 0 {2n+9.5*tclk+100p} {vdd} {2n+10.5*tclk} {vdd} {2n+10.5*tclk+100p} 0)
ra2 a2s a2 1k
va1 a1s 0 pwl(0 0 {2n+0.5*tclk} 0 {2n+0.5*tclk+100p} {vdd} {2n+1.5*tclk} {vdd} {2n+1.5*tclk+100p} 0 {2n+2.5*tclk} 0 {2n+2.5*tclk+100p} {vdd} {2n+3.5*tclk} {vdd} {2n+3.5*tclk+100p} 0 {2n+4.5*tclk} 0 {2n+4.5*tclk+100p} {vdd} {2n+5.5*tclk} {vdd} {2n+5.5*tclk+100p} 0 {2n+6.5*tclk} 0 {2n+6.5*tclk+100p} {vdd} {2n+7.5*tclk} {vdd} {2n+7.5*tclk+100p} 0 {2n+8.5*tclk} 0 {2n+8.5*tclk+100p} {vdd} {2n+9.5*tclk} {vdd} {2n+9.5*tclk+100p} 0 {2n+10.5*tclk} 0 {2n+10.5*tclk+100p} {vdd})
ra1 a1s a1 1k
va0 a0s 0 pwl(0 {vdd} {2n+0.5*tclk} {vdd} {2n+0.5*tclk+100p} 0 {2n+1.5*tclk} 0 {2n+1.5*tclk+100p} {vdd} {2n+2.5*tclk} {vdd} {2n+2.5*tclk+100p} 0 {2n+3.5*tclk} 0 {2n+3.5*tclk+100p} {vdd} {2n+4.5*tclk} {vdd} {2n+4.5*tclk+100p} 0 {2n+5.5*tclk} 0 {2n+5.5*tclk+100p} {vdd} {2n+6.5*tclk} {vdd} {2n+6.5*tclk+100p} 0 {2n+7.5*tclk} 0 {2n+7.5*tclk+100p} {vdd} {2n+8.5*tclk} {vdd} {2n+8.5*tclk+100p} 0 {2n+9.5*tclk} 0 {2n+9.5*tclk+100p} {vdd} {2n+10.5*tclk} {vdd} {2n+10.5*tclk+100p} 0)
ra0 a0s a0 1k
vd3 d3s 0 pwl(0 {vdd} {2n+0.5*tclk} {vdd} {2n+0.5*tclk+100p} 0 {2n+1.5*tclk} 0 {2n+1.5*tclk+100p} {vdd} {2n+2.5*tclk} {vdd} {2n+2.5*tclk+100p} 0 {2n+3.5*tclk} 0 {2n+3.5*tclk+100p} {vdd} {2n+4.5*tclk} {vdd} {2n+4.5*tclk+100p} 0 {2n+5.5*tclk} 0 {2n+5.5*tclk+100p} {vdd} {2n+6.5*tclk} {vdd} {2n+6.5*tclk+100p} 0 {2n+7.5*tclk} 0 {2n+7.5*tclk+100p} {vdd} {2n+8.5*tclk} {vdd} {2n+8.5*tclk+100p} 0 {2n+9.5*tclk} 0 {2n+9.5*tclk+100p} {vdd} {2n+10.5*tclk} {vdd} {2n+10.5*tclk+100p} 0)
rd3 d3s d3 1k
vd2 d2s 0 pwl(0 0 {2n+0.5*tclk} 0 {2n+0.5*tclk+100p} {vdd} {2n+1.5*tclk} {vdd} {2n+1.5*tclk+100p} 0 {2n+2.5*tclk} 0 {2n+2.5*tclk+100p} {vdd} {2n+3.5*tclk} {vdd} {2n+3.5*tclk+100p} 0 {2n+4.5*tclk} 0 {2n+4.5*tclk+100p} {vdd} {2n+5.5*tclk} {vdd} {2n+5.5*tclk+100p} 0 {2n+6.5*tclk} 0 {2n+6.5*tclk+100p} {vdd} {2n+7.5*tclk} {vdd} {2n+7.5*tclk+100p} 0 {2n+8.5*tclk} 0 {2n+8.5*tclk+100p} {vdd} {2n+9.5*tclk} {vdd} {2n+9.5*tclk+100p} 0 {2n+10.5*tclk} 0 {2n+10.5*tclk+100p} {vdd})
rd2 d2s d2 1k
vd1 d1s 0 pwl(0 {vdd} {2n+0.5*tclk} {vdd} {2n+0.5*tclk+100p} 0 {2n+1.5*tclk} 0 {2n+1.5*tclk+100p} {vdd} {2n+2.5*tclk} {vdd} {2n+2.5*tclk+100p} 0 {2n+3.5*tclk} 0 {2n+3.5*tclk+100p} {vdd} {2n+4.5*tclk} {vdd} {2n+4.5*tclk+100p} 0 {2n+5.5*tclk} 0 {2n+5.5*tclk+100p} {vdd} {2n+6.5*tclk} {vdd} {2n+6.5*tclk+100p} 0 {2n+7.5*tclk} 0 {2n+7.5*tclk+100p} {vdd} {2n+8.5*tclk} {vdd} {2n+8.5*tclk+100p} 0 {2n+9.5*tclk} 0 {2n+9.5*tclk+100p} {vdd} {2n+10.5*tclk} {vdd} {2n+10.5*tclk+100p} 0)
rd1 d1s d1 1k
vd0 d0s 0 pwl(0 0 {2n+0.5*tclk} 0 {2n+0.5*tclk+100p} {vdd} {2n+1.5*tclk} {vdd} {2n+1.5*tclk+100p} 0 {2n+2.5*tclk} 0 {2n+2.5*tclk+100p} {vdd} {2n+3.5*tclk} {vdd} {2n+3.5*tclk+100p} 0 {2n+4.5*tclk} 0 {2n+4.5*tclk+100p} {vdd} {2n+5.5*tclk} {vdd} {2n+5.5*tclk+100p} 0 {2n+6.5*tclk} 0 {2n+6.5*tclk+100p} {vdd} {2n+7.5*tclk} {vdd} {2n+7.5*tclk+100p} 0 {2n+8.5*tclk} 0 {2n+8.5*tclk+100p} {vdd} {2n+9.5*tclk} {vdd} {2n+9.5*tclk+100p} 0 {2n+10.5*tclk} 0 {2n+10.5*tclk+100p} {vdd})
rd0 d0s d0 1k

xdut clk men wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 slp trm ra5 ra4 ra3 ra2 ra1 ra0
+ rd3 rd2 rd1 rd0 pcd cse wle wde saed stby wake trim vclk vreg vpc vdly vsae vctrl 0 energy_ctrl

* Sense the charge into pc and sae
vipc pcd pc 0
visae saed sae 0

* Load pc, sae, stby, wake and trim with four slices whose bitlines rest on 40 fF each
* The column selects stay low, so every bitline and dl stays at vcl.
xs0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 0 0 0 0 sl0 pc sae stby wake trim vdd 0 0 0 dl0 dlb0 so0 sob0 vslice vsa 0 slice
xs1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 0 0 0 0 sl1 pc sae stby wake trim vdd 0 0 0 dl1 dlb1 so1 sob1 vslice vsa 0 slice
xs2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 0 0 0 0 sl2 pc sae stby wake trim vdd 0 0 0 dl2 dlb2 so2 sob2 vslice vsa 0 slice
xs3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 0 0 0 0 sl3 pc sae stby wake trim vdd 0 0 0 dl3 dlb3 so3 sob3 vslice vsa 0 slice
xcbl0 bl0 0 cparasitic c=40f
xcblb0 blb0 0 cparasitic c=40f
xcbl1 bl1 0 cparasitic c=40f
xcblb1 blb1 0 cparasitic c=40f
xcbl2 bl2 0 cparasitic c=40f
xcblb2 blb2 0 cparasitic c=40f
xcbl3 bl3 0 cparasitic c=40f
xcblb3 blb3 0 cparasitic c=40f
xcbl4 bl4 0 cparasitic c=40f
xcblb4 blb4 0 cparasitic c=40f
xcbl5 bl5 0 cparasitic c=40f
xcblb5 blb5 0 cparasitic c=40f
xcbl6 bl6 0 cparasitic c=40f
xcblb6 blb6 0 cparasitic c=40f
xcbl7 bl7 0 cparasitic c=40f
xcblb7 blb7 0 cparasitic c=40f
xcbl8 bl8 0 cparasitic c=40f
xcblb8 blb8 0 cparasitic c=40f
xcbl9 bl9 0 cparasitic c=40f
xcblb9 blb9 0 cparasitic c=40f
xcbl10 bl10 0 cparasitic c=40f
xcblb10 blb10 0 cparasitic c=40f
xcbl11 bl11 0 cparasitic c=40f
xcblb11 blb11 0 cparasitic c=40f
xcbl12 bl12 0 cparasitic c=40f
xcblb12 blb12 0 cparasitic c=40f
xcbl13 bl13 0 cparasitic c=40f
xcblb13 blb13 0 cparasitic c=40f
xcbl14 bl14 0 cparasitic c=40f
xcblb14 blb14 0 cparasitic c=40f
xcbl15 bl15 0 cparasitic c=40f
xcblb15 blb15 0 cparasitic c=40f
xcsl0 sl0 0 cparasitic c=20f
xlso0 so_l0 so0 vdd 0 sg13g2_inv_1
xlsob0 sob_l0 sob0 vdd 0 sg13g2_inv_1
xcsl1 sl1 0 cparasitic c=20f
xlso1 so_l1 so1 vdd 0 sg13g2_inv_1
xlsob1 sob_l1 sob1 vdd 0 sg13g2_inv_1
xcsl2 sl2 0 cparasitic c=20f
xlso2 so_l2 so2 vdd 0 sg13g2_inv_1
xlsob2 sob_l2 sob2 vdd 0 sg13g2_inv_1
xcsl3 sl3 0 cparasitic c=20f
xlso3 so_l3 so3 vdd 0 sg13g2_inv_1
xlsob3 sob_l3 sob3 vdd 0 sg13g2_inv_1

* Load the other outputs like the macro
xwpc pc 0 cparasitic c=12f
xwsae sae 0 cparasitic c=12f
xwstby stby 0 cparasitic c=12f
xwwake wake 0 cparasitic c=12f
xwtrim trim 0 cparasitic c=12f
xccse cse 0 cparasitic c=20f
xcwle wle 0 cparasitic c=30f
xcwde wde 0 cparasitic c=40f
xcra5 ra5 0 cparasitic c=10f
xcra4 ra4 0 cparasitic c=10f
xcra3 ra3 0 cparasitic c=10f
xcra2 ra2 0 cparasitic c=10f
xcra1 ra1 0 cparasitic c=10f
xcra0 ra0 0 cparasitic c=10f
xcrd3 rd3 0 cparasitic c=5f
xcrd2 rd2 0 cparasitic c=5f
xcrd1 rd1 0 cparasitic c=5f
xcrd0 rd0 0 cparasitic c=5f

.include benches/blocks/energy_ctrl.sp
.option method=gear
.tran 20p {2n+11.6*tclk}

.control
save vdd clk pc cse wle wde sae stby wake trim ra0 rd0 xs0.vcl bl0 dl0 i(vsclk) i(vsreg) i(vspc) i(vsdly) i(vssae) i(vsctrl) i(vssa) i(vsslice) i(vsup) i(vipc) i(visae)
run

* Find the clock edges at the pin
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2
meas tran e1 when v(clk)=$&half rise=2
meas tran e2 when v(clk)=$&half rise=3
meas tran e3 when v(clk)=$&half rise=4
meas tran e4 when v(clk)=$&half rise=5
meas tran e9 when v(clk)=$&half rise=10
meas tran e10 when v(clk)=$&half rise=11

* Time pc in the read and the write
meas tran read_pc_fall when v(pc)=$&half fall=1 td=$&e2
let read_pc_fall_ns = (read_pc_fall - e2)*1e9
echo "read_pc_fall_ns = $&read_pc_fall_ns"
meas tran read_wle_rise when v(wle)=$&half rise=1 td=$&e2
let read_wle_rise_ns = (read_wle_rise - e2)*1e9
echo "read_wle_rise_ns = $&read_wle_rise_ns"
meas tran read_sae_rise when v(sae)=$&half rise=1 td=$&e2
let read_sae_rise_ns = (read_sae_rise - e2)*1e9
echo "read_sae_rise_ns = $&read_sae_rise_ns"
meas tran read_pc_rise when v(pc)=$&half rise=1 td=$&e2
let read_pc_rise_ns = (read_pc_rise - e2)*1e9
echo "read_pc_rise_ns = $&read_pc_rise_ns"
let lo = 0.1*vsupply
let hi = 0.9*vsupply
meas tran read_pc_fall_edge trig v(pc) val=$&hi fall=1 td=$&e2 targ v(pc) val=$&lo fall=1 td=$&e2
let read_pc_fall_edge_ns = read_pc_fall_edge*1e9
echo "read_pc_fall_edge_ns = $&read_pc_fall_edge_ns"
meas tran read_pc_rise_edge trig v(pc) val=$&lo rise=1 td=$&e2 targ v(pc) val=$&hi rise=1 td=$&e2
let read_pc_rise_edge_ns = read_pc_rise_edge*1e9
echo "read_pc_rise_edge_ns = $&read_pc_rise_edge_ns"
meas tran write_wde_rise when v(wde)=$&half rise=1 td=$&e3
let write_wde_rise_ns = (write_wde_rise - e3)*1e9
echo "write_wde_rise_ns = $&write_wde_rise_ns"
meas tran write_wle_fall when v(wle)=$&half fall=1 td=$&e3
let write_wle_fall_ns = (write_wle_fall - e3)*1e9
echo "write_wle_fall_ns = $&write_wle_fall_ns"
meas tran write_wde_fall when v(wde)=$&half fall=1 td=$&e3
let write_wde_fall_ns = (write_wde_fall - e3)*1e9
echo "write_wde_fall_ns = $&write_wde_fall_ns"
meas tran write_pc_rise when v(pc)=$&half rise=1 td=$&e3
let write_pc_rise_ns = (write_pc_rise - e3)*1e9
echo "write_pc_rise_ns = $&write_pc_rise_ns"
meas tran write_pc_fall when v(pc)=$&half fall=1 td=$&e3
let write_pc_fall_ns = (write_pc_fall - e3)*1e9
echo "write_pc_fall_ns = $&write_pc_fall_ns"
let write_pc_after_wde_ns = write_pc_rise_ns - write_wde_fall_ns
echo "write_pc_after_wde_ns = $&write_pc_after_wde_ns"
let write_wde_after_pc_fall_ns = write_wde_rise_ns - write_pc_fall_ns
echo "write_wde_after_pc_fall_ns = $&write_wde_after_pc_fall_ns"
meas tran write_pc_rise_edge trig v(pc) val=$&lo rise=1 td=$&e3 targ v(pc) val=$&hi rise=1 td=$&e3
let write_pc_rise_edge_ns = write_pc_rise_edge*1e9
echo "write_pc_rise_edge_ns = $&write_pc_rise_edge_ns"

* Split each cycle's energy by group
let pclk = -i(vsclk) * vsupply
let preg = -i(vsreg) * vsupply
let ppc = -i(vspc) * vsupply
let pdly = -i(vsdly) * vsupply
let psae = -i(vssae) * vsupply
let pctrl = -i(vsctrl) * vsupply
let psa = -i(vssa) * vsupply
let pslice = -i(vsslice) * vsupply
meas tran qnoop_clk integ pclk from=$&e1 to=$&e2
let enoop_clk = qnoop_clk * 1e12
echo "noop_clk_pj = $&enoop_clk"
meas tran qnoop_reg integ preg from=$&e1 to=$&e2
let enoop_reg = qnoop_reg * 1e12
echo "noop_reg_pj = $&enoop_reg"
meas tran qnoop_pc integ ppc from=$&e1 to=$&e2
let enoop_pc = qnoop_pc * 1e12
echo "noop_pc_pj = $&enoop_pc"
meas tran qnoop_dly integ pdly from=$&e1 to=$&e2
let enoop_dly = qnoop_dly * 1e12
echo "noop_dly_pj = $&enoop_dly"
meas tran qnoop_sae integ psae from=$&e1 to=$&e2
let enoop_sae = qnoop_sae * 1e12
echo "noop_sae_pj = $&enoop_sae"
meas tran qnoop_ctrl integ pctrl from=$&e1 to=$&e2
let enoop_ctrl = qnoop_ctrl * 1e12
echo "noop_ctrl_pj = $&enoop_ctrl"
meas tran qnoop_sa integ psa from=$&e1 to=$&e2
let enoop_sa = qnoop_sa * 1e12
echo "noop_sa_pj = $&enoop_sa"
meas tran qnoop_slice integ pslice from=$&e1 to=$&e2
let enoop_slice = qnoop_slice * 1e12
echo "noop_slice_pj = $&enoop_slice"
meas tran qread_clk integ pclk from=$&e2 to=$&e3
let eread_clk = qread_clk * 1e12
echo "read_clk_pj = $&eread_clk"
meas tran qread_reg integ preg from=$&e2 to=$&e3
let eread_reg = qread_reg * 1e12
echo "read_reg_pj = $&eread_reg"
meas tran qread_pc integ ppc from=$&e2 to=$&e3
let eread_pc = qread_pc * 1e12
echo "read_pc_pj = $&eread_pc"
meas tran qread_dly integ pdly from=$&e2 to=$&e3
let eread_dly = qread_dly * 1e12
echo "read_dly_pj = $&eread_dly"
meas tran qread_sae integ psae from=$&e2 to=$&e3
let eread_sae = qread_sae * 1e12
echo "read_sae_pj = $&eread_sae"
meas tran qread_ctrl integ pctrl from=$&e2 to=$&e3
let eread_ctrl = qread_ctrl * 1e12
echo "read_ctrl_pj = $&eread_ctrl"
meas tran qread_sa integ psa from=$&e2 to=$&e3
let eread_sa = qread_sa * 1e12
echo "read_sa_pj = $&eread_sa"
meas tran qread_slice integ pslice from=$&e2 to=$&e3
let eread_slice = qread_slice * 1e12
echo "read_slice_pj = $&eread_slice"
meas tran qwrite_clk integ pclk from=$&e3 to=$&e4
let ewrite_clk = qwrite_clk * 1e12
echo "write_clk_pj = $&ewrite_clk"
meas tran qwrite_reg integ preg from=$&e3 to=$&e4
let ewrite_reg = qwrite_reg * 1e12
echo "write_reg_pj = $&ewrite_reg"
meas tran qwrite_pc integ ppc from=$&e3 to=$&e4
let ewrite_pc = qwrite_pc * 1e12
echo "write_pc_pj = $&ewrite_pc"
meas tran qwrite_dly integ pdly from=$&e3 to=$&e4
let ewrite_dly = qwrite_dly * 1e12
echo "write_dly_pj = $&ewrite_dly"
meas tran qwrite_sae integ psae from=$&e3 to=$&e4
let ewrite_sae = qwrite_sae * 1e12
echo "write_sae_pj = $&ewrite_sae"
meas tran qwrite_ctrl integ pctrl from=$&e3 to=$&e4
let ewrite_ctrl = qwrite_ctrl * 1e12
echo "write_ctrl_pj = $&ewrite_ctrl"
meas tran qwrite_sa integ psa from=$&e3 to=$&e4
let ewrite_sa = qwrite_sa * 1e12
echo "write_sa_pj = $&ewrite_sa"
meas tran qwrite_slice integ pslice from=$&e3 to=$&e4
let ewrite_slice = qwrite_slice * 1e12
echo "write_slice_pj = $&ewrite_slice"
meas tran qtrim_clk integ pclk from=$&e9 to=$&e10
let etrim_clk = qtrim_clk * 1e12
echo "trim_clk_pj = $&etrim_clk"
meas tran qtrim_reg integ preg from=$&e9 to=$&e10
let etrim_reg = qtrim_reg * 1e12
echo "trim_reg_pj = $&etrim_reg"
meas tran qtrim_pc integ ppc from=$&e9 to=$&e10
let etrim_pc = qtrim_pc * 1e12
echo "trim_pc_pj = $&etrim_pc"
meas tran qtrim_dly integ pdly from=$&e9 to=$&e10
let etrim_dly = qtrim_dly * 1e12
echo "trim_dly_pj = $&etrim_dly"
meas tran qtrim_sae integ psae from=$&e9 to=$&e10
let etrim_sae = qtrim_sae * 1e12
echo "trim_sae_pj = $&etrim_sae"
meas tran qtrim_ctrl integ pctrl from=$&e9 to=$&e10
let etrim_ctrl = qtrim_ctrl * 1e12
echo "trim_ctrl_pj = $&etrim_ctrl"
meas tran qtrim_sa integ psa from=$&e9 to=$&e10
let etrim_sa = qtrim_sa * 1e12
echo "trim_sa_pj = $&etrim_sa"
meas tran qtrim_slice integ pslice from=$&e9 to=$&e10
let etrim_slice = qtrim_slice * 1e12
echo "trim_slice_pj = $&etrim_slice"

* Charge that ctrl sends into pc and sae in the read
let cpc = (abs(i(vipc)) + i(vipc)) * 0.5
meas tran qpc integ cpc from=$&e2 to=$&e3
let qpc_fc = qpc * 1e15
echo "read_pc_charge_fc = $&qpc_fc"
let csae = (abs(i(visae)) + i(visae)) * 0.5
meas tran qsae integ csae from=$&e2 to=$&e3
let qsae_fc = qsae * 1e15
echo "read_sae_charge_fc = $&qsae_fc"

* Keep the waveforms for plots
wrdata waves.txt v(clk) v(pc) v(cse) v(wle) v(wde) v(sae) v(xs0.vcl) v(bl0) v(dl0) i(vspc) i(vsclk) i(vsreg) i(vsdly) i(vipc)
.endc
.end
