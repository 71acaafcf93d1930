* Sense output latch and driver
.subckt dout so sob q vdd vss

* Invert both sense outputs
* inv_1 on each side: equal small loads on so and sob whatever q holds
xiset set sob vdd vss sg13g2_inv_1
xireset reset so vdd vss sg13g2_inv_1

* Latch the firing
* nor2_1: each latch node drives one or two gate inputs
xnset qn set qt vdd vss sg13g2_nor2_1
xnreset qt reset qn vdd vss sg13g2_nor2_1

* Drive q
* The reset side also clears q directly, so a read of 0 does not wait for the latch to flip.
* nor2_2: 10 fF of wire and one buffer input within the 0.4 ns budget at ss
xq q qn reset vdd vss sg13g2_nor2_2
.ends
