* Sense enable timing
.subckt saedrv wlon fire w1 sdone san sae vdd vss

* Delay sense enable with NMOS-limited pairs
* Each pair delays only the rising edge, so the chain clears within a few gate delays.
* sae and the read word-line stop take the fourth pair (sd4), which puts sae 2.07 ns after the
* clock at ss on the extracted slice, 0.43 ns ahead of the sixth. Move them by whole pairs only
* after the split on dl at ff (doc/notes/wake-dl-residue.md): the third pair left 3.8 mV there.
* The write stretch in ctrl starts from sdone after all six pairs, so the write word line keeps
* its length.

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
xfp4 sd4 ss4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ restoring inverter, twice the nmos; 1.5 times the other pairs for the set, pull-up, san and delay gates on sd4
xfn4 sd4 ss4 vss vss sg13_lv_nmos w=0.45u l=0.13u $ fast fall ends the hold through the delay gates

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
xfp6 sdone ss6 vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ restoring inverter, twice the nmos; size kept from when sdone drove the sense gates, so the write stretch keeps its timing
xfn6 sdone ss6 vss vss sg13_lv_nmos w=0.45u l=0.13u $ size kept with xfp6

* End the word line in reads and trim
* nand3_1: drives the word-line stop in ctrl
xsan san sd4 fire w1 vdd vss sg13g2_nand3_1

* Hold sae until after the chain clears
* A decision near the crossing outlasts the word-line window at ss, so sae is set with san and
* held until the chain clears after the word line ends, and two delay gates longer, about 2.6 ns
* at ss. Clearing it at the next window instead kicked dl and dlb up by 0.3 V just before the
* next firing. With the drawn slices the slowest firings of the march at ss need about 2.2 ns
* from sae to so and sob 0.8 of the supply apart. sd4 clears two pairs sooner than sdone, and
* one delay gate on sd4 held sae for 2.10 ns at ss in the read bench (2.49 ns on sdone).
* dlygate4sd3_1: about 0.6 ns each at ss, one gate input
xsdd sdm sd4 vdd vss sg13g2_dlygate4sd3_1
xsde sdd sdm vdd vss sg13g2_dlygate4sd3_1
* set: sd4, fire and w1 in series
xhnd sen sd4 hn1 vss sg13_lv_nmos w=2.4u l=0.13u $ set, inv_4 drive for the inv_8 input
xhnf hn1 fire hn2 vss sg13_lv_nmos w=2.4u l=0.13u $ set, in series with w1
xhnw hn2 w1 vss vss sg13_lv_nmos w=2.4u l=0.13u $ set, in series with fire
* hold: sdd and sae in series
xhnq sen sdd hq vss sg13_lv_nmos w=0.6u l=0.13u $ hold, ends when sdd falls
xhnh hq sae vss vss sg13_lv_nmos w=0.3u l=0.13u $ hold, minimum drive keeps sen low
* pull-up: sd4 and sdd both low, or fire or w1 low while sae is low
xhpq hpq sdd vdd vdd sg13_lv_pmos w=2u l=0.13u $ clears sae within a few gate delays of sdd
xhpd sen sd4 hpq vdd sg13_lv_pmos w=2u l=0.13u $ off as soon as sd4 rises, so the set meets no pull-up
xhph sen sae hp1 vdd sg13_lv_pmos w=0.6u l=0.13u $ released once sae rises
xhpf hp1 fire vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ keeps sen high outside reads and trim
xhpw hp1 w1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ keeps sen high before the window

* Drive sae
* inv_8: four amplifiers of about 41 fF each at ss (benches/blocks/sense_saeload.sp), 36 fF of
* wire in each drawn slice and 12 fF between them, about 320 fF; on inv_4 the extracted sae rose
* in 0.6 ns at ss and the amplifiers resolved 2.2 ns after it
xsae sae sen vdd vss sg13g2_inv_8
.ends
