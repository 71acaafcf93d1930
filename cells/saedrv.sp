* Sense enable timing
.subckt saedrv wlon fire w1 sdone san sae vdd vss

* Delay sense enable with NMOS-limited pairs
* Each pair delays only the rising edge, so the chain clears within a few gate delays.
* sae and the read word-line stop take the third pair (sready), which puts the split at sae near
* 150 mV at ss. Add or remove whole pairs ahead of sready to move sae by about 0.14 ns at tt and
* 0.23 ns at ss each.
* The write stretch in ctrl starts from sdone after all six pairs, so the write word line keeps
* its length. Pairs 4 to 6 run only while fire is low, so they stay still in reads and trim.

* pair 1
xsp1 ss1 wlon vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn1 ss1 wlon sm1 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm1 sm1 wlon vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc1 vss ss1 vss vss sg13_lv_nmos w=0.6u l=0.5u $ gate load sets the step delay, split near 150 mV at ss
xfp1 sd1 ss1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn1 sd1 ss1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 2
xsp2 ss2 sd1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn2 ss2 sd1 sm2 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm2 sm2 sd1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc2 vss ss2 vss vss sg13_lv_nmos w=0.6u l=0.5u $ gate load sets the step delay, split near 150 mV at ss
xfp2 sd2 ss2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn2 sd2 ss2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 3
xsp3 ss3 sd2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn3 ss3 sd2 sm3 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm3 sm3 sd2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc3 vss ss3 vss vss sg13_lv_nmos w=0.6u l=0.5u $ gate load sets the step delay, split near 150 mV at ss
xfp3 sready ss3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn3 sready ss3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* Invert fire for the write pairs
xfip fireb fire vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one pair input
xfin fireb fire vss vss sg13_lv_nmos w=0.15u l=0.13u $ one pair input

* pair 4, write only
xsp4 ss4 sready vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsq4 ss4 fireb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds ss4 high in reads and trim
xsn4 ss4 sready sm4 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm4 sm4 fireb vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack, off in reads and trim
xsc4 vss ss4 vss vss sg13_lv_nmos w=0.2u l=0.5u $ lighter load keeps the write stretch at its length
xfp4 sd4 ss4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn4 sd4 ss4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 5, write only
xsp5 ss5 sd4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn5 ss5 sd4 sm5 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm5 sm5 sd4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc5 vss ss5 vss vss sg13_lv_nmos w=0.2u l=0.5u $ lighter load keeps the write stretch at its length
xfp5 sd5 ss5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn5 sd5 ss5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* pair 6, write only
xsp6 ss6 sd5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the chain
xsn6 ss6 sd5 sm6 vss sg13_lv_nmos w=0.15u l=0.13u $ narrow short stack like the cell read path
xsm6 sm6 sd5 vss vss sg13_lv_nmos w=0.15u l=0.13u $ second of the stack
xsc6 vss ss6 vss vss sg13_lv_nmos w=0.2u l=0.5u $ lighter load keeps the write stretch at its length
xfp6 sdone ss6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restoring inverter, twice the nmos
xfn6 sdone ss6 vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall resets the next pair

* End the word line in reads and trim
* nand3_1: drives the word-line stop in ctrl
xsan san sready fire w1 vdd vss sg13g2_nand3_1

* Delay the release of sae
* rlb falls with sready and rises slowly after it, so shold outlasts sready by about 0.4 ns at ss.
xrn rlb sready vss vss sg13_lv_nmos w=0.3u l=0.13u $ sets shold within two gate delays
xrp rlb sready vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ weak pull-up sets the release delay
xrc vdd rlb vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ gate load, inverted over the first half of the rise
xshp shold rlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two hold gates
xshn shold rlb vss vss sg13_lv_nmos w=0.3u l=0.13u $ two hold gates

* Hold sae until shold falls
* A decision near the crossing outlasts the word-line window at ss, so sae is set with san and
* held until the chain clears after the word line ends, and 0.4 ns more, about 2.2 ns at ss.
* Clearing it at the next window instead kicked dl and dlb up by 0.3 V just before the next
* firing.
* pull-down: sready, then fire and w1 in series or sae itself; or shold and sae in series
xhnd sen sready hn1 vss sg13_lv_nmos w=1.2u l=0.13u $ shared by set and early hold, inv_2 drive
xhnf hn1 fire hn2 vss sg13_lv_nmos w=1.2u l=0.13u $ set, in series with w1
xhnw hn2 w1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ set, in series with fire
xhnh hn1 sae vss vss sg13_lv_nmos w=0.3u l=0.13u $ early hold, pulls sen down as soon as sae rises
xhns sen shold hn3 vss sg13_lv_nmos w=0.3u l=0.13u $ late hold, minimum drive keeps sen low
xhnl hn3 sae vss vss sg13_lv_nmos w=0.3u l=0.13u $ late hold, in series with shold
* pull-up: shold or sae low, and then sready, fire or w1 low
xhps hp1 shold vdd vdd sg13_lv_pmos w=1u l=0.13u $ clears sae once shold falls
xhph hp1 sae vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ released once sae rises
xhpd sen sready hp1 vdd sg13_lv_pmos w=1u l=0.13u $ clears sae within a few gate delays of shold
xhpf sen fire hp1 vdd sg13_lv_pmos w=0.6u l=0.13u $ keeps sen high outside reads and trim
xhpw sen w1 hp1 vdd sg13_lv_pmos w=0.6u l=0.13u $ keeps sen high before the window

* Drive sae
* inv_4: four amplifiers of about 41 fF each at ss (benches/blocks/sense_saeload.sp) and 12 fF of wire
xsae sae sen vdd vss sg13g2_inv_4
.ends
