Control block through read, write, no-op, standby, wake and trim cycles

* Supply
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
+ rd3 rd2 rd1 rd0 pc cse wle wde sae stby wake trim vdd 0 ctrl

* Load the outputs like the macro
xcpc pc 0 cparasitic c=600f
xccse cse 0 cparasitic c=20f
xcwle wle 0 cparasitic c=30f
xcwde wde 0 cparasitic c=40f
xcsae sae 0 cparasitic c=40f
xcstby stby 0 cparasitic c=20f
xcwake wake 0 cparasitic c=20f
xctrim trim 0 cparasitic c=20f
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

.tran 5p {2n+11.6*tclk}

.control
save vdd clk pc cse wle wde sae stby wake trim ra0 rd0
run

* Find the supply and the clock edges at the pin
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2
meas tran e0 when v(clk)=$&half rise=1
meas tran e1 when v(clk)=$&half rise=2
meas tran e2 when v(clk)=$&half rise=3
meas tran e3 when v(clk)=$&half rise=4
meas tran e4 when v(clk)=$&half rise=5
meas tran e5 when v(clk)=$&half rise=6
meas tran e6 when v(clk)=$&half rise=7
meas tran e7 when v(clk)=$&half rise=8
meas tran e8 when v(clk)=$&half rise=9
meas tran e9 when v(clk)=$&half rise=10
meas tran e10 when v(clk)=$&half rise=11
meas tran e11 when v(clk)=$&half rise=12

* Time the read
meas tran read_pc_fall when v(pc)=$&half fall=1 td=$&e2
let read_pc_fall_ns = (read_pc_fall - e2)*1e9
echo "read_pc_fall_ns = $&read_pc_fall_ns"
meas tran read_cse_rise when v(cse)=$&half rise=1 td=$&e2
let read_cse_rise_ns = (read_cse_rise - e2)*1e9
echo "read_cse_rise_ns = $&read_cse_rise_ns"
meas tran read_wle_rise when v(wle)=$&half rise=1 td=$&e2
let read_wle_rise_ns = (read_wle_rise - e2)*1e9
echo "read_wle_rise_ns = $&read_wle_rise_ns"
meas tran read_sae_rise when v(sae)=$&half rise=1 td=$&e2
let read_sae_rise_ns = (read_sae_rise - e2)*1e9
echo "read_sae_rise_ns = $&read_sae_rise_ns"
meas tran read_wle_fall when v(wle)=$&half fall=1 td=$&e2
let read_wle_fall_ns = (read_wle_fall - e2)*1e9
echo "read_wle_fall_ns = $&read_wle_fall_ns"
meas tran read_pc_rise when v(pc)=$&half rise=1 td=$&e2
let read_pc_rise_ns = (read_pc_rise - e2)*1e9
echo "read_pc_rise_ns = $&read_pc_rise_ns"
meas tran read_sae_fall when v(sae)=$&half fall=1 td=$&e2
let read_sae_fall_ns = (read_sae_fall - e2)*1e9
echo "read_sae_fall_ns = $&read_sae_fall_ns"
meas tran read_cse_fall when v(cse)=$&half fall=1 td=$&e2
let read_cse_fall_ns = (read_cse_fall - e2)*1e9
echo "read_cse_fall_ns = $&read_cse_fall_ns"
let read_wle_after_sae_ns = read_wle_fall_ns - read_sae_rise_ns
echo "read_wle_after_sae_ns = $&read_wle_after_sae_ns"
let read_sae_after_wle_ns = read_sae_rise_ns - read_wle_rise_ns
echo "read_sae_after_wle_ns = $&read_sae_after_wle_ns"

* Time the write
meas tran write_pc_fall when v(pc)=$&half fall=1 td=$&e3
let write_pc_fall_ns = (write_pc_fall - e3)*1e9
echo "write_pc_fall_ns = $&write_pc_fall_ns"
meas tran write_cse_rise when v(cse)=$&half rise=1 td=$&e3
let write_cse_rise_ns = (write_cse_rise - e3)*1e9
echo "write_cse_rise_ns = $&write_cse_rise_ns"
meas tran write_wde_rise when v(wde)=$&half rise=1 td=$&e3
let write_wde_rise_ns = (write_wde_rise - e3)*1e9
echo "write_wde_rise_ns = $&write_wde_rise_ns"
meas tran write_wle_rise when v(wle)=$&half rise=1 td=$&e3
let write_wle_rise_ns = (write_wle_rise - e3)*1e9
echo "write_wle_rise_ns = $&write_wle_rise_ns"
meas tran write_wle_fall when v(wle)=$&half fall=1 td=$&e3
let write_wle_fall_ns = (write_wle_fall - e3)*1e9
echo "write_wle_fall_ns = $&write_wle_fall_ns"
meas tran write_wde_fall when v(wde)=$&half fall=1 td=$&e3
let write_wde_fall_ns = (write_wde_fall - e3)*1e9
echo "write_wde_fall_ns = $&write_wde_fall_ns"
meas tran write_pc_rise when v(pc)=$&half rise=1 td=$&e3
let write_pc_rise_ns = (write_pc_rise - e3)*1e9
echo "write_pc_rise_ns = $&write_pc_rise_ns"
meas tran write_cse_fall when v(cse)=$&half fall=1 td=$&e3
let write_cse_fall_ns = (write_cse_fall - e3)*1e9
echo "write_cse_fall_ns = $&write_cse_fall_ns"
let write_wde_width_ns = write_wde_fall_ns - write_wde_rise_ns
echo "write_wde_width_ns = $&write_wde_width_ns"
let write_wle_width_ns = write_wle_fall_ns - write_wle_rise_ns
echo "write_wle_width_ns = $&write_wle_width_ns"
let write_wde_after_wle_ns = write_wde_fall_ns - write_wle_fall_ns
echo "write_wde_after_wle_ns = $&write_wde_after_wle_ns"
let write_pc_after_wle_ns = write_pc_rise_ns - write_wle_fall_ns
echo "write_pc_after_wle_ns = $&write_pc_after_wle_ns"

* Time the trim firing
meas tran trim_sae_rise when v(sae)=$&half rise=1 td=$&e9
let trim_sae_rise_ns = (trim_sae_rise - e9)*1e9
echo "trim_sae_rise_ns = $&trim_sae_rise_ns"
meas tran trim_sae_fall when v(sae)=$&half fall=1 td=$&e9
let trim_sae_fall_ns = (trim_sae_fall - e9)*1e9
echo "trim_sae_fall_ns = $&trim_sae_fall_ns"

* Measure the 10-90% edges of the read and write strobes
let lo = 0.1*vsupply
let hi = 0.9*vsupply
meas tran read_pc_fall_edge trig v(pc) val=$&hi fall=1 td=$&e2 targ v(pc) val=$&lo fall=1 td=$&e2
let read_pc_fall_edge_ns = read_pc_fall_edge*1e9
echo "read_pc_fall_edge_ns = $&read_pc_fall_edge_ns"
meas tran read_pc_rise_edge trig v(pc) val=$&lo rise=1 td=$&e2 targ v(pc) val=$&hi rise=1 td=$&e2
let read_pc_rise_edge_ns = read_pc_rise_edge*1e9
echo "read_pc_rise_edge_ns = $&read_pc_rise_edge_ns"
meas tran read_cse_rise_edge trig v(cse) val=$&lo rise=1 td=$&e2 targ v(cse) val=$&hi rise=1 td=$&e2
let read_cse_rise_edge_ns = read_cse_rise_edge*1e9
echo "read_cse_rise_edge_ns = $&read_cse_rise_edge_ns"
meas tran read_wle_rise_edge trig v(wle) val=$&lo rise=1 td=$&e2 targ v(wle) val=$&hi rise=1 td=$&e2
let read_wle_rise_edge_ns = read_wle_rise_edge*1e9
echo "read_wle_rise_edge_ns = $&read_wle_rise_edge_ns"
meas tran read_wle_fall_edge trig v(wle) val=$&hi fall=1 td=$&e2 targ v(wle) val=$&lo fall=1 td=$&e2
let read_wle_fall_edge_ns = read_wle_fall_edge*1e9
echo "read_wle_fall_edge_ns = $&read_wle_fall_edge_ns"
meas tran read_sae_rise_edge trig v(sae) val=$&lo rise=1 td=$&e2 targ v(sae) val=$&hi rise=1 td=$&e2
let read_sae_rise_edge_ns = read_sae_rise_edge*1e9
echo "read_sae_rise_edge_ns = $&read_sae_rise_edge_ns"
meas tran write_wde_rise_edge trig v(wde) val=$&lo rise=1 td=$&e3 targ v(wde) val=$&hi rise=1 td=$&e3
let write_wde_rise_edge_ns = write_wde_rise_edge*1e9
echo "write_wde_rise_edge_ns = $&write_wde_rise_edge_ns"
meas tran write_wde_fall_edge trig v(wde) val=$&hi fall=1 td=$&e3 targ v(wde) val=$&lo fall=1 td=$&e3
let write_wde_fall_edge_ns = write_wde_fall_edge*1e9
echo "write_wde_fall_edge_ns = $&write_wde_fall_edge_ns"

* Time the register outputs
meas tran ra0_cross when v(ra0)=$&half cross=1 td=$&e3
let ra_settle_ns = (ra0_cross - e3)*1e9
echo "ra_settle_ns = $&ra_settle_ns"

* Count strobes in cycles that must stay quiet
let quiet_errors = 0
meas tran q1_cse max v(cse) from=$&e1 to=$&e2
let quiet_errors = quiet_errors + (q1_cse gt half)
meas tran q1_wle max v(wle) from=$&e1 to=$&e2
let quiet_errors = quiet_errors + (q1_wle gt half)
meas tran q1_wde max v(wde) from=$&e1 to=$&e2
let quiet_errors = quiet_errors + (q1_wde gt half)
meas tran q1_sae max v(sae) from=$&e1 to=$&e2
let quiet_errors = quiet_errors + (q1_sae gt half)
meas tran q1_pc min v(pc) from=$&e1 to=$&e2
let quiet_errors = quiet_errors + (q1_pc lt half)
meas tran q4_cse max v(cse) from=$&e4 to=$&e5
let quiet_errors = quiet_errors + (q4_cse gt half)
meas tran q4_wle max v(wle) from=$&e4 to=$&e5
let quiet_errors = quiet_errors + (q4_wle gt half)
meas tran q4_wde max v(wde) from=$&e4 to=$&e5
let quiet_errors = quiet_errors + (q4_wde gt half)
meas tran q4_sae max v(sae) from=$&e4 to=$&e5
let quiet_errors = quiet_errors + (q4_sae gt half)
meas tran q4_pc min v(pc) from=$&e4 to=$&e5
let quiet_errors = quiet_errors + (q4_pc lt half)
meas tran q5_cse max v(cse) from=$&e5 to=$&e6
let quiet_errors = quiet_errors + (q5_cse gt half)
meas tran q5_wle max v(wle) from=$&e5 to=$&e6
let quiet_errors = quiet_errors + (q5_wle gt half)
meas tran q5_wde max v(wde) from=$&e5 to=$&e6
let quiet_errors = quiet_errors + (q5_wde gt half)
meas tran q5_sae max v(sae) from=$&e5 to=$&e6
let quiet_errors = quiet_errors + (q5_sae gt half)
meas tran q5_pc min v(pc) from=$&e5 to=$&e6
let quiet_errors = quiet_errors + (q5_pc lt half)
meas tran q6_cse max v(cse) from=$&e6 to=$&e7
let quiet_errors = quiet_errors + (q6_cse gt half)
meas tran q6_wle max v(wle) from=$&e6 to=$&e7
let quiet_errors = quiet_errors + (q6_wle gt half)
meas tran q6_wde max v(wde) from=$&e6 to=$&e7
let quiet_errors = quiet_errors + (q6_wde gt half)
meas tran q6_sae max v(sae) from=$&e6 to=$&e7
let quiet_errors = quiet_errors + (q6_sae gt half)
meas tran q6_pc min v(pc) from=$&e6 to=$&e7
let quiet_errors = quiet_errors + (q6_pc lt half)
meas tran q7_cse max v(cse) from=$&e7 to=$&e8
let quiet_errors = quiet_errors + (q7_cse gt half)
meas tran q7_wle max v(wle) from=$&e7 to=$&e8
let quiet_errors = quiet_errors + (q7_wle gt half)
meas tran q7_wde max v(wde) from=$&e7 to=$&e8
let quiet_errors = quiet_errors + (q7_wde gt half)
meas tran q7_sae max v(sae) from=$&e7 to=$&e8
let quiet_errors = quiet_errors + (q7_sae gt half)
meas tran q7_pc min v(pc) from=$&e7 to=$&e8
let quiet_errors = quiet_errors + (q7_pc lt half)
meas tran q9_cse max v(cse) from=$&e9 to=$&e10
let quiet_errors = quiet_errors + (q9_cse gt half)
meas tran q9_wle max v(wle) from=$&e9 to=$&e10
let quiet_errors = quiet_errors + (q9_wle gt half)
meas tran q9_wde max v(wde) from=$&e9 to=$&e10
let quiet_errors = quiet_errors + (q9_wde gt half)
meas tran q9_pc min v(pc) from=$&e9 to=$&e10
let quiet_errors = quiet_errors + (q9_pc lt half)
meas tran q2_wde max v(wde) from=$&e2 to=$&e3
let quiet_errors = quiet_errors + (q2_wde gt half)
meas tran q3_sae max v(sae) from=$&e3 to=$&e4
let quiet_errors = quiet_errors + (q3_sae gt half)
echo "quiet_errors = $&quiet_errors"

* Check the standby, wake and trim levels in mid-cycle
let level_errors = 0
let tmstby4 = e4 + 3n
meas tran lstby4 find v(stby) at=$&tmstby4
let level_errors = level_errors + (lstby4 gt half)
let tmstby5 = e5 + 3n
meas tran lstby5 find v(stby) at=$&tmstby5
let level_errors = level_errors + (lstby5 lt half)
let tmstby6 = e6 + 3n
meas tran lstby6 find v(stby) at=$&tmstby6
let level_errors = level_errors + (lstby6 lt half)
let tmstby7 = e7 + 3n
meas tran lstby7 find v(stby) at=$&tmstby7
let level_errors = level_errors + (lstby7 gt half)
let tmwake6 = e6 + 3n
meas tran lwake6 find v(wake) at=$&tmwake6
let level_errors = level_errors + (lwake6 gt half)
let tmwake7 = e7 + 3n
meas tran lwake7 find v(wake) at=$&tmwake7
let level_errors = level_errors + (lwake7 lt half)
let tmwake8 = e8 + 3n
meas tran lwake8 find v(wake) at=$&tmwake8
let level_errors = level_errors + (lwake8 gt half)
let tmtrim8 = e8 + 3n
meas tran ltrim8 find v(trim) at=$&tmtrim8
let level_errors = level_errors + (ltrim8 gt half)
let tmtrim9 = e9 + 3n
meas tran ltrim9 find v(trim) at=$&tmtrim9
let level_errors = level_errors + (ltrim9 lt half)
let tmtrim10 = e10 + 3n
meas tran ltrim10 find v(trim) at=$&tmtrim10
let level_errors = level_errors + (ltrim10 gt half)
echo "level_errors = $&level_errors"

* Check that the accesses after wake and trim fire
meas tran wakeread_sae_rise when v(sae)=$&half rise=1 td=$&e8
let wakeread_sae_rise_ns = (wakeread_sae_rise - e8)*1e9
echo "wakeread_sae_rise_ns = $&wakeread_sae_rise_ns"
meas tran trimwrite_wde_rise when v(wde)=$&half rise=1 td=$&e10
let trimwrite_wde_rise_ns = (trimwrite_wde_rise - e10)*1e9
echo "trimwrite_wde_rise_ns = $&trimwrite_wde_rise_ns"
meas tran trimwrite_pc_rise when v(pc)=$&half rise=1 td=$&e10
let trimwrite_pc_rise_ns = (trimwrite_pc_rise - e10)*1e9
echo "trimwrite_pc_rise_ns = $&trimwrite_pc_rise_ns"
.endc
.end
