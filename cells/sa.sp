* StrongARM sense amplifier with 4-bit trim
.subckt sa inp inn sae trim tc3 tc2 tc1 tc0 so sob vdd vss

* tail
* 4u short: pulls the pair sources down fast at ss
xtail tail sae vss vss sg13_lv_nmos w=4u l=0.13u

* input pair
* 16u/0.5u: W L 8 um2 for matching, L 0.5u for speed at the ss common mode
xin1 x1 inp tail vss sg13_lv_nmos w=16u l=0.5u
xin2 x2 inn tail vss sg13_lv_nmos w=16u l=0.5u

* kickback compensation
* 2.6u x 2.6u MIM, about 10 fF from sae to each input: returns the charge that the pair draws when
* its tail turns on, so the floating inputs stay above its Vt at ss; a capacitor matches to about
* 0.4% where the 2u/2u NMOS it replaces carried about 2 mV of offset that trim mode cannot see
xkc1 inp sae cap_cmim w=2.6u l=2.6u
xkc2 inn sae cap_cmim w=2.6u l=2.6u

* cross-coupled latch
* 4u/0.52u NMOS: four times the area of 2u/0.26u, whose delvto reached the input 1:1 at ff
xln1 sob so x1 vss sg13_lv_nmos w=4u l=0.52u
xln2 so sob x2 vss sg13_lv_nmos w=4u l=0.52u
* 1u/0.26u PMOS: restores the winning output to vdd, and reaches the input at 0.13 mV a mV
xlp1 sob so vdd vdd sg13_lv_pmos w=1u l=0.26u
xlp2 so sob vdd vdd sg13_lv_pmos w=1u l=0.26u

* reset to vdd while sae is low
* 0.5u short: resets every node well inside the precharge window
xrs1 sob sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrs2 so sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrx1 x1 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrx2 x2 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* invert the code bits and trim
* min inverters: each drives at most 16 switch gates
xitc3p tc3b tc3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xitc3n tc3b tc3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xitc2p tc2b tc2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xitc2n tc2b tc2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xitc1p tc1b tc1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xitc1n tc1b tc1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xitc0p tc0b tc0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xitc0n tc0b tc0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xitrimp trimb trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xitrimn trimb trim vss vss sg13_lv_nmos w=0.15u l=0.13u

* offset-binary trim units
* each unit is a pair of switched diffusions: node a (0.40u switches) goes to x1 and node b
* (0.15u switches) to x2 when the bit is 1, and the other way round when it is 0, so a unit
* is only the difference of the two, and the total load never changes
* the units of a bit share their node a and their node b, each drawn as one strip
* 0.40u: a step of 2.91 mV at ff, 85 C in the extracted slice, whose half sets the half-step
* load of trim mode; 0.49u gave 0.99 mV at ss, 0 C, about 3.8 mV at ff by the ratio of the two
* corners, once the drawn x1 wire fell from 9.7 to 5.6 fF. At ss, 0 C the step is 0.75 mV, a
* range of +-5.61 mV, against 3.87 mV, the largest offset before trim of 20 seeds there in the
* sign-off run.
* 0.15u: minimum width
* bit 3: 8 units
xsu3_0a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_0a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_0b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_0b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_1a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_1a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_1b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_1b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_2a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_2a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_2b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_2b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_3a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_3a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_3b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_3b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_4a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_4a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_4b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_4b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_5a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_5a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_5b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_5b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_6a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_6a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_6b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_6b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_7a1 x1 tc3b u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_7a2 x2 tc3 u3a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu3_7b1 x2 tc3b u3b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu3_7b2 x1 tc3 u3b vdd sg13_lv_pmos w=0.15u l=0.13u
* bit 2: 4 units
xsu2_0a1 x1 tc2b u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_0a2 x2 tc2 u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_0b1 x2 tc2b u2b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu2_0b2 x1 tc2 u2b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu2_1a1 x1 tc2b u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_1a2 x2 tc2 u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_1b1 x2 tc2b u2b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu2_1b2 x1 tc2 u2b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu2_2a1 x1 tc2b u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_2a2 x2 tc2 u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_2b1 x2 tc2b u2b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu2_2b2 x1 tc2 u2b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu2_3a1 x1 tc2b u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_3a2 x2 tc2 u2a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu2_3b1 x2 tc2b u2b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu2_3b2 x1 tc2 u2b vdd sg13_lv_pmos w=0.15u l=0.13u
* bit 1: 2 units
xsu1_0a1 x1 tc1b u1a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu1_0a2 x2 tc1 u1a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu1_0b1 x2 tc1b u1b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu1_0b2 x1 tc1 u1b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu1_1a1 x1 tc1b u1a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu1_1a2 x2 tc1 u1a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu1_1b1 x2 tc1b u1b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu1_1b2 x1 tc1 u1b vdd sg13_lv_pmos w=0.15u l=0.13u
* bit 0: 1 unit
xsu0_0a1 x1 tc0b u0a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu0_0a2 x2 tc0 u0a vdd sg13_lv_pmos w=0.40u l=0.13u
xsu0_0b1 x2 tc0b u0b vdd sg13_lv_pmos w=0.15u l=0.13u
xsu0_0b2 x1 tc0 u0b vdd sg13_lv_pmos w=0.15u l=0.13u

* half-step trim-mode unit: node a to x2 and node b to x1 while trim is high
* the same switches as a normal unit, the second of each pair held off, so the node carries the
* same two diffusions and the unit gives half a step in the schematic. The drawn unit, whose
* nodes alone carry the hold devices' contacts, gives 0.41 to 0.51 of a step (trimstep, ss and ff).
xsuta1 x1 vdd uta vdd sg13_lv_pmos w=0.40u l=0.13u
xsuta2 x2 trimb uta vdd sg13_lv_pmos w=0.40u l=0.13u
xsutb1 x2 vdd utb vdd sg13_lv_pmos w=0.15u l=0.13u
xsutb2 x1 trimb utb vdd sg13_lv_pmos w=0.15u l=0.13u
* hold both nodes at vdd while trim is low so that they never float; equal on both nodes
xsutc uta trim vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xsutd utb trim vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends
