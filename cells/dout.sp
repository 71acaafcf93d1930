* Sense output latch and driver
.subckt dout so sob q vdd vss

* Invert both sense outputs
* inv_1 on each side: the only loads on so and sob, alike on both
xiset set sob vdd vss sg13g2_inv_1
xireset reset so vdd vss sg13g2_inv_1

* Buffer both sides alike
* A near-balanced firing at ff holds so and sob near 0.45 V, where the first inverters have gain.
* The latch loaded them there by its state, which read as 3.6 mV of offset that followed the last
* q, so the latch sits one inverter further back.
xisetn setn set vdd vss sg13g2_inv_1
xiresetn resetn reset vdd vss sg13g2_inv_1

* Latch the firing
* nand2_1: each latch node drives two gate inputs
xnset qt setn qn vdd vss sg13g2_nand2_1
xnreset qn resetn qt vdd vss sg13g2_nand2_1

* Drive q
* setn sets q directly and resetn clears it through qn, so q never waits for the latch to settle.
* nand2_2: 10 fF of wire and one buffer input within the 0.4 ns budget at ss
xq q setn qn vdd vss sg13g2_nand2_2
* nand2_2 with its output open: gives resetn and qt the load that setn and qn carry
xqd qd resetn qt vdd vss sg13g2_nand2_2
.ends
