* Access window, precharge, word-line and sense timing
.subckt window ck gonext acc fire wlgn wde pc cse wle sae w1 sdone wloff vdd vss

* Open the window on the rising edge
* The window flop clears itself through wloffb, so the pulses do not depend on the clock low phase.
* dfrbpq_1 and inv_1: one buffer input; inv_4: w1 drives six gates
xwin win ck gonext wloffb vdd vss sg13g2_dfrbpq_1
xw1a winb win vdd vss sg13g2_inv_1
xw1b w1 winb vdd vss sg13g2_inv_4

* Drive pc and cse
* The window releases precharge and selects the column in trim firings too, so that an amplifier
* decides on dl and a floating bitline as in a read. pc stays low while wde is high, so precharge
* never fights the write drivers at the end of a write.
* nor2_2: drives two inv_2 inputs, cse fast ahead of the word line
xpcx pcx w1 wde vdd vss sg13g2_nor2_2
* inv_2: drives one inv_8 input, about 18 fF
xpcy pcy pcx vdd vss sg13g2_inv_2
* inv_8: the precharge gates take about 0.3 pC at tt, edges under 0.2 ns at ss
xpc1 pc pcy vdd vss sg13g2_inv_8
* inv_2: 20 fF of column decoder
xcse cse pcx vdd vss sg13g2_inv_2

* Delay the word line start
* dlygate4sd1_1: ra and pc settle before the word line rises; pc is down 0.55 ns before the word
* line at ss, where the dlygate4sd3_1 it replaces held the word line 0.9 ns behind pc
xwlon wlon w1 vdd vss sg13g2_dlygate4sd1_1

* Time sense enable from the word-line start
* saedrv: NMOS-limited delay pairs that track the cell, and the sae driver
xsaedrv wlon fire w1 sdone san sae vdd vss saedrv

* End the window on the sense stop or the write stretch
* nand2_1: single gate loads
xwlf wloff san wlgn vdd vss sg13g2_nand2_1
* inv_1: wloffb also clears the window flop, so pc rises after wle falls
xwlb wloffb wloff vdd vss sg13g2_inv_1

* Drive wle
* w1 falls three gates before wloffb returns high, so it keeps wle from pulsing again while wlon
* is still high at the end of the window.
* nand4_1: drives one inv_4 input
xwlen wlen wlon w1 acc wloffb vdd vss sg13g2_nand4_1
* inv_4: 30 fF of row decoder
xwle wle wlen vdd vss sg13g2_inv_4
.ends
