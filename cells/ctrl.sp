* Access timing and input registers
.subckt ctrl clk men wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 slp trm ra5 ra4 ra3 ra2 ra1 ra0
+ rd3 rd2 rd1 rd0 pc cse wle wde sae stby wake trim vdd vss

* Buffer the clock
* buf_8: seventeen flop clock pins and wire, about 60 fF
xckb ck clk vdd vss sg13g2_buf_8

* Decode the next cycle from the inputs and the present stby
* Flags are registered so that they settle together with the window flop and cannot glitch.
* size-1 gates: each drives one or two gate inputs
xmenb menb men vdd vss sg13g2_inv_1
xwenb wenb wen vdd vss sg13g2_inv_1
xtrmb trmb trm vdd vss sg13g2_inv_1
xaccn accnext menb slp stby trm vdd vss sg13g2_nor4_1
xtrfn trfnext trmb slp stby vdd vss sg13g2_nor3_1
xrdn rdnext accnext wenb vdd vss sg13g2_and2_1
xwrn wrnext accnext wen vdd vss sg13g2_and2_1
xfin firenext rdnext trfnext vdd vss sg13g2_or2_1
xgon gonext accnext trfnext vdd vss sg13g2_or2_1

* Register address and data
* dfrbpq_1: each ra drives about eight gates (10 fF), each rd one write driver
xra5 ra5 ck a5 vdd vdd vss sg13g2_dfrbpq_1
xra4 ra4 ck a4 vdd vdd vss sg13g2_dfrbpq_1
xra3 ra3 ck a3 vdd vdd vss sg13g2_dfrbpq_1
xra2 ra2 ck a2 vdd vdd vss sg13g2_dfrbpq_1
xra1 ra1 ck a1 vdd vdd vss sg13g2_dfrbpq_1
xra0 ra0 ck a0 vdd vdd vss sg13g2_dfrbpq_1
xrd3 rd3 ck d3 vdd vdd vss sg13g2_dfrbpq_1
xrd2 rd2 ck d2 vdd vdd vss sg13g2_dfrbpq_1
xrd1 rd1 ck d1 vdd vdd vss sg13g2_dfrbpq_1
xrd0 rd0 ck d0 vdd vdd vss sg13g2_dfrbpq_1

* Register standby, wake and trim
* dfrbpq_1: stby and trim drive four slices (20 fF) and the next-cycle decode
xstby stby ck slp vdd vdd vss sg13g2_dfrbpq_1
xprev prev ck stby vdd vdd vss sg13g2_dfrbpq_1
xtrim trim ck trm vdd vdd vss sg13g2_dfrbpq_1
* nor2b_2: wake drives four slices, 20 fF
xwake wake stby prev vdd vss sg13g2_nor2b_2

* Register the cycle flags
* men and wen are registered only through these flags.
* dfrbpq_1: each flag drives two or three gate inputs
xacc acc ck accnext vdd vdd vss sg13g2_dfrbpq_1
xwr wr ck wrnext vdd vdd vss sg13g2_dfrbpq_1
xfire fire ck firenext vdd vdd vss sg13g2_dfrbpq_1

* Open the window on the rising edge
* The window flop clears itself through wloffb, so the pulses do not depend on the clock low phase.
* dfrbpq_1 and inv_1: one buffer input; inv_4: w1 drives six gates
xwin win ck gonext wloffb vdd vss sg13g2_dfrbpq_1
xw1a winb win vdd vss sg13g2_inv_1
xw1b w1 winb vdd vss sg13g2_inv_4

* Drive pc and cse
* nand2_2: drives inv_8 and inv_2 inputs
xpcx pcx w1 acc vdd vss sg13g2_nand2_2
* inv_8: drives two inv_16 inputs, about 60 fF
xpcy pcy pcx vdd vss sg13g2_inv_8
* two inv_16: 0.6 pF of precharge gates within 0.15 ns
xpc1 pc pcy vdd vss sg13g2_inv_16
xpc2 pc pcy vdd vss sg13g2_inv_16
* inv_2: 20 fF of column decoder
xcse cse pcx vdd vss sg13g2_inv_2

* Delay the word line start
* dlygate4sd3_1: ra and pc settle before the word line rises
xwlon wlon w1 vdd vss sg13g2_dlygate4sd3_1

* Delay sense enable with NMOS-limited pairs
* Each pair delays only the rising edge, so the chain clears within a few gate delays.
* Six pairs put sae 0.80 ns after wle at tt and 1.05 ns at sf. Add or remove whole pairs to
* move it by about 0.13 ns at tt and 0.17 ns at sf each.

* pair 1
xsp1 ss1 wlon vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn1 ss1 wlon sm1 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm1 sm1 wlon vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc1 vss ss1 vss vss sg13_lv_nmos w=0.4u l=0.5u $ gate load sets the step delay
xfp1 sd1 ss1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn1 sd1 ss1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 2
xsp2 ss2 sd1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn2 ss2 sd1 sm2 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm2 sm2 sd1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc2 vss ss2 vss vss sg13_lv_nmos w=0.4u l=0.5u $ gate load sets the step delay
xfp2 sd2 ss2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn2 sd2 ss2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 3
xsp3 ss3 sd2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn3 ss3 sd2 sm3 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm3 sm3 sd2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc3 vss ss3 vss vss sg13_lv_nmos w=0.4u l=0.5u $ gate load sets the step delay
xfp3 sd3 ss3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn3 sd3 ss3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 4
xsp4 ss4 sd3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn4 ss4 sd3 sm4 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm4 sm4 sd3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc4 vss ss4 vss vss sg13_lv_nmos w=0.4u l=0.5u $ gate load sets the step delay
xfp4 sd4 ss4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn4 sd4 ss4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 5
xsp5 ss5 sd4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn5 ss5 sd4 sm5 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm5 sm5 sd4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc5 vss ss5 vss vss sg13_lv_nmos w=0.4u l=0.5u $ gate load sets the step delay
xfp5 sd5 ss5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn5 sd5 ss5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 6
xsp6 ss6 sd5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn6 ss6 sd5 sm6 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm6 sm6 sd5 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc6 vss ss6 vss vss sg13_lv_nmos w=0.4u l=0.5u $ gate load sets the step delay
xfp6 sdone ss6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn6 sdone ss6 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* Fire sae in reads and trim
* nand3_1: drives two inverters
xsan san sdone fire w1 vdd vss sg13g2_nand3_1
* inv_4: four tail gates, 40 fF
xsae sae san vdd vss sg13g2_inv_4

* Delay the end of a write
* dlygate4sd3_1: stretch the write word line to about 2 ns
xwl1 wlong1 sdone vdd vss sg13g2_dlygate4sd3_1
xwl2 wlong2 wlong1 vdd vss sg13g2_dlygate4sd3_1
xwl3 wlong wlong2 vdd vss sg13g2_dlygate4sd3_1
* nand3_1 and nand2_1: single gate loads
xwlg wlgn wlong wr w1 vdd vss sg13g2_nand3_1
xwlf wloff san wlgn vdd vss sg13g2_nand2_1
* inv_1: wloffb also clears the window flop, so pc rises after wle falls
xwlb wloffb wloff vdd vss sg13g2_inv_1

* Drive wle
* nand3_1: drives one inv_4 input
xwlen wlen wlon acc wloffb vdd vss sg13g2_nand3_1
* inv_4: 30 fF of row decoder
xwle wle wlen vdd vss sg13g2_inv_4

* Hold wde until after wle falls
* dlygate4sd1_1: wde falls between the wle fall and the pc rise
xwdo wdoffb wloffb vdd vss sg13g2_dlygate4sd1_1
* nand3_1: drives one inv_4 input
xwden wden w1 wr wdoffb vdd vss sg13g2_nand3_1
* inv_4: four write drivers, 40 fF
xwde wde wden vdd vss sg13g2_inv_4
.ends
