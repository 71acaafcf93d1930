* Access timing and input registers
.subckt ctrl clk men wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 slp trm ra5 ra4 ra3 ra2 ra1 ra0
+ rd3 rd2 rd1 rd0 pc cse wle wde sae stby wake trim vdd vss

* Buffer the clock
* buf_4: nine flop clock pins, two clock gates and wire, about 40 fF
xckb ck clk vdd vss sg13g2_buf_4

* Decode the next cycle from the inputs and the present stby
* acc and wr are registered so that they settle together with the window flop and cannot glitch.
* size-1 gates: each drives one or two gate inputs
xmenb menb men vdd vss sg13g2_inv_1
xtrmb trmb trm vdd vss sg13g2_inv_1
xaccn accnext menb slp stby trm vdd vss sg13g2_nor4_1
xtrfn trfnext trmb slp stby vdd vss sg13g2_nor3_1
xwrn wrnext accnext wen vdd vss sg13g2_and2_1
xgon gonext accnext trfnext vdd vss sg13g2_or2_1

* Register the address
* dfrbpq_1: each ra drives about eight gates (10 fF)
xra5 ra5 ck a5 vdd vdd vss sg13g2_dfrbpq_1
xra4 ra4 ck a4 vdd vdd vss sg13g2_dfrbpq_1
xra3 ra3 ck a3 vdd vdd vss sg13g2_dfrbpq_1
xra2 ra2 ck a2 vdd vdd vss sg13g2_dfrbpq_1
xra1 ra1 ck a1 vdd vdd vss sg13g2_dfrbpq_1
xra0 ra0 ck a0 vdd vdd vss sg13g2_dfrbpq_1

* Register the data in write cycles only
* The clock gate latches wrnext while clk is low, so the data flops see no edge in other cycles
* and rd holds the last written word, which only the write drivers use.
* lgcp_1: four flop clock pins
xckd ckd ck wrnext vdd vss sg13g2_lgcp_1
* dfrbpq_1: each rd drives one write driver
xrd3 rd3 ckd d3 vdd vdd vss sg13g2_dfrbpq_1
xrd2 rd2 ckd d2 vdd vdd vss sg13g2_dfrbpq_1
xrd1 rd1 ckd d1 vdd vdd vss sg13g2_dfrbpq_1
xrd0 rd0 ckd d0 vdd vdd vss sg13g2_dfrbpq_1

* Keep two awake cycles after each wake cycle
* Entering standby dumps the source lines' charge onto vcl, and at ss the wake cycle takes back
* only most of it. Standbys one cycle apart left vcl 25 mV higher each time, so stby takes slp
* only when neither wake nor woke is 1, and the bleed gets two more cycles after each wake.
* slp still blocks accesses in those cycles.
* inv_1 and nor3_1: single gate loads
xslpb slpb slp vdd vss sg13g2_inv_1
xslpd slpd wake woke slpb vdd vss sg13g2_nor3_1

* Register standby, wake and trim when one of them changes
* The gate opens when slp or trm differs from its register, while the wake cycle is due, and in
* the cycle after it, so these four flops take an edge only around standby and trim mode. After
* power-up the registers disagree with their inputs or hold them already, so the gate needs no
* reset.
* xor2_1 and or4_1: static in accesses, single gate loads
xslx slpx slp stby vdd vss sg13g2_xor2_1
xprx prevx stby prev vdd vss sg13g2_xor2_1
xtrx trmx trm trim vdd vss sg13g2_xor2_1
xmdo modenext slpx prevx trmx woke vdd vss sg13g2_or4_1
* lgcp_1: four flop clock pins
xckm ckm ck modenext vdd vss sg13g2_lgcp_1
* dfrbpq_1: stby and trim drive four slices (20 fF) and the next-cycle decode
xstby stby ckm slpd vdd vdd vss sg13g2_dfrbpq_1
xprev prev ckm stby vdd vdd vss sg13g2_dfrbpq_1
xwoke woke ckm wake vdd vdd vss sg13g2_dfrbpq_1
xtrim trim ckm trm vdd vdd vss sg13g2_dfrbpq_1
* nor2b_2: wake drives four slices, 20 fF
xwake wake stby prev vdd vss sg13g2_nor2b_2

* Register the cycle flags
* men and wen are registered only through these flags.
* dfrbpq_1: each flag drives two or three gate inputs
xacc acc ck accnext vdd vdd vss sg13g2_dfrbpq_1
xwr wr ck wrnext vdd vdd vss sg13g2_dfrbpq_1

* Decode the firing from the registered flags
* fire may glitch just after the edge, while sdone is still low, so sae cannot fire early.
* Reads are acc without wr, trim firings trim with neither stby nor prev.
* size-1 gates: static in back-to-back reads, single gate loads
xrdf readf wr acc vdd vss sg13g2_nor2b_1
xtrmr trimb trim vdd vss sg13g2_inv_1
xtrff trimf trimb stby prev vdd vss sg13g2_nor3_1
xfire fire readf trimf vdd vss sg13g2_or2_1

* Time the access window
* window: pc, cse, wle and sae from the window flop; the trim bench uses the same block
xwindow ck gonext acc fire wlgn wde pc cse wle sae w1 sdone wloff vdd vss window

* Delay the end of a write
* The delay gates take sdone only in writes, so they stay still in reads and trim firings.
* and2_1: one delay gate input
xwls wlstart sdone wr vdd vss sg13g2_and2_1
* dlygate4sd3_1: stretch the write word line to about 2 ns
xwl1 wlong1 wlstart vdd vss sg13g2_dlygate4sd3_1
xwl2 wlong2 wlong1 vdd vss sg13g2_dlygate4sd3_1
xwl3 wlong wlong2 vdd vss sg13g2_dlygate4sd3_1
* nand3_1: one window input
xwlg wlgn wlong wr w1 vdd vss sg13g2_nand3_1

* Hold wde until after wle falls
* nand2_1: follows wloffb in writes and stays high otherwise, so the delay gate is still in reads
xwdi wdoffi wloff wr vdd vss sg13g2_nand2_1
* dlygate4sd1_1: wde falls between the wle fall and the pc rise
xwdo wdoffb wdoffi vdd vss sg13g2_dlygate4sd1_1

* Start wde once pc is low
* inv_1 on pc: one nand4 input, so the write drivers never pull dl against the dl precharge
xpcb pcb pc vdd vss sg13g2_inv_1
* nand4_1: drives one inv_4 input
xwden wden w1 wr wdoffb pcb vdd vss sg13g2_nand4_1
* inv_4: four write drivers, 40 fF
xwde wde wden vdd vss sg13g2_inv_4
.ends
