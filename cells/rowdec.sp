* Row decoder with word-line drivers
.subckt rowdec a5 a4 a3 a2 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* invert the row address
* drives two predecoder gates
xa5bp a5b a5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa5bn a5b a5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa4bp a4b a4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa4bn a4b a4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa3bp a3b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa3bn a3b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa2bp a2b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa2bn a2b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* predecode a5 a4 with wle, NAND3 then inverter
* 3x stack: 1.2u each for a fast fall from wle
xpan0a npa0 wle npa0s1 vss sg13_lv_nmos w=1.2u l=0.13u
xpan0b npa0s1 a5b npa0s2 vss sg13_lv_nmos w=1.2u l=0.13u
xpan0c npa0s2 a4b vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.8u: returns the line high, sets the word-line fall after wle
xpap0a npa0 wle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap0b npa0 a5b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap0c npa0 a4b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 1.5u: rising pa drives four final NAND2 inputs and 20 um of wire
xpaip0 pa0 npa0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* 1u: falling pa ends the word line
xpain0 pa0 npa0 vss vss sg13_lv_nmos w=1u l=0.13u
* 20 um predecode line
xcpa0 pa0 vss cparasitic c=4f

* 3x stack: 1.2u each for a fast fall from wle
xpan1a npa1 wle npa1s1 vss sg13_lv_nmos w=1.2u l=0.13u
xpan1b npa1s1 a5b npa1s2 vss sg13_lv_nmos w=1.2u l=0.13u
xpan1c npa1s2 a4 vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.8u: returns the line high, sets the word-line fall after wle
xpap1a npa1 wle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap1b npa1 a5b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap1c npa1 a4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 1.5u: rising pa drives four final NAND2 inputs and 20 um of wire
xpaip1 pa1 npa1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* 1u: falling pa ends the word line
xpain1 pa1 npa1 vss vss sg13_lv_nmos w=1u l=0.13u
* 20 um predecode line
xcpa1 pa1 vss cparasitic c=4f

* 3x stack: 1.2u each for a fast fall from wle
xpan2a npa2 wle npa2s1 vss sg13_lv_nmos w=1.2u l=0.13u
xpan2b npa2s1 a5 npa2s2 vss sg13_lv_nmos w=1.2u l=0.13u
xpan2c npa2s2 a4b vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.8u: returns the line high, sets the word-line fall after wle
xpap2a npa2 wle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap2b npa2 a5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap2c npa2 a4b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 1.5u: rising pa drives four final NAND2 inputs and 20 um of wire
xpaip2 pa2 npa2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* 1u: falling pa ends the word line
xpain2 pa2 npa2 vss vss sg13_lv_nmos w=1u l=0.13u
* 20 um predecode line
xcpa2 pa2 vss cparasitic c=4f

* 3x stack: 1.2u each for a fast fall from wle
xpan3a npa3 wle npa3s1 vss sg13_lv_nmos w=1.2u l=0.13u
xpan3b npa3s1 a5 npa3s2 vss sg13_lv_nmos w=1.2u l=0.13u
xpan3c npa3s2 a4 vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.8u: returns the line high, sets the word-line fall after wle
xpap3a npa3 wle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap3b npa3 a5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpap3c npa3 a4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 1.5u: rising pa drives four final NAND2 inputs and 20 um of wire
xpaip3 pa3 npa3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* 1u: falling pa ends the word line
xpain3 pa3 npa3 vss vss sg13_lv_nmos w=1u l=0.13u
* 20 um predecode line
xcpa3 pa3 vss cparasitic c=4f

* predecode a3 a2, NAND2 then inverter
* 2x stack: 0.8u each, settles before wle
xpbn0a npb0 a3b npb0s vss sg13_lv_nmos w=0.8u l=0.13u
xpbn0b npb0s a2b vss vss sg13_lv_nmos w=0.8u l=0.13u
* 0.5u: settles before wle
xpbp0a npb0 a3b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpbp0b npb0 a2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 1u and 0.5u: drives four final NAND2 inputs, settles before wle
xpbip0 pb0 npb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpbin0 pb0 npb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
* 20 um predecode line
xcpb0 pb0 vss cparasitic c=4f

* 2x stack: 0.8u each, settles before wle
xpbn1a npb1 a3b npb1s vss sg13_lv_nmos w=0.8u l=0.13u
xpbn1b npb1s a2 vss vss sg13_lv_nmos w=0.8u l=0.13u
* 0.5u: settles before wle
xpbp1a npb1 a3b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpbp1b npb1 a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 1u and 0.5u: drives four final NAND2 inputs, settles before wle
xpbip1 pb1 npb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpbin1 pb1 npb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* 20 um predecode line
xcpb1 pb1 vss cparasitic c=4f

* 2x stack: 0.8u each, settles before wle
xpbn2a npb2 a3 npb2s vss sg13_lv_nmos w=0.8u l=0.13u
xpbn2b npb2s a2b vss vss sg13_lv_nmos w=0.8u l=0.13u
* 0.5u: settles before wle
xpbp2a npb2 a3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpbp2b npb2 a2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 1u and 0.5u: drives four final NAND2 inputs, settles before wle
xpbip2 pb2 npb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpbin2 pb2 npb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* 20 um predecode line
xcpb2 pb2 vss cparasitic c=4f

* 2x stack: 0.8u each, settles before wle
xpbn3a npb3 a3 npb3s vss sg13_lv_nmos w=0.8u l=0.13u
xpbn3b npb3s a2 vss vss sg13_lv_nmos w=0.8u l=0.13u
* 0.5u: settles before wle
xpbp3a npb3 a3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpbp3b npb3 a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 1u and 0.5u: drives four final NAND2 inputs, settles before wle
xpbip3 pb3 npb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpbin3 pb3 npb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
* 20 um predecode line
xcpb3 pb3 vss cparasitic c=4f

* final NAND2 and word-line driver, wl<4A+B> from pa<A> and pb<B>
* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn0a nwl0 pa0 nwl0s vss sg13_lv_nmos w=1u l=0.13u
xnn0b nwl0s pb0 vss vss sg13_lv_nmos w=1u l=0.13u
xnp0a nwl0 pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp0b nwl0 pb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp0 wl0 nwl0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn0 wl0 nwl0 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn1a nwl1 pa0 nwl1s vss sg13_lv_nmos w=1u l=0.13u
xnn1b nwl1s pb1 vss vss sg13_lv_nmos w=1u l=0.13u
xnp1a nwl1 pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp1b nwl1 pb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp1 wl1 nwl1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn1 wl1 nwl1 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn2a nwl2 pa0 nwl2s vss sg13_lv_nmos w=1u l=0.13u
xnn2b nwl2s pb2 vss vss sg13_lv_nmos w=1u l=0.13u
xnp2a nwl2 pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp2b nwl2 pb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp2 wl2 nwl2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn2 wl2 nwl2 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn3a nwl3 pa0 nwl3s vss sg13_lv_nmos w=1u l=0.13u
xnn3b nwl3s pb3 vss vss sg13_lv_nmos w=1u l=0.13u
xnp3a nwl3 pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp3b nwl3 pb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp3 wl3 nwl3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn3 wl3 nwl3 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn4a nwl4 pa1 nwl4s vss sg13_lv_nmos w=1u l=0.13u
xnn4b nwl4s pb0 vss vss sg13_lv_nmos w=1u l=0.13u
xnp4a nwl4 pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp4b nwl4 pb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp4 wl4 nwl4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn4 wl4 nwl4 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn5a nwl5 pa1 nwl5s vss sg13_lv_nmos w=1u l=0.13u
xnn5b nwl5s pb1 vss vss sg13_lv_nmos w=1u l=0.13u
xnp5a nwl5 pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp5b nwl5 pb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp5 wl5 nwl5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn5 wl5 nwl5 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn6a nwl6 pa1 nwl6s vss sg13_lv_nmos w=1u l=0.13u
xnn6b nwl6s pb2 vss vss sg13_lv_nmos w=1u l=0.13u
xnp6a nwl6 pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp6b nwl6 pb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp6 wl6 nwl6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn6 wl6 nwl6 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn7a nwl7 pa1 nwl7s vss sg13_lv_nmos w=1u l=0.13u
xnn7b nwl7s pb3 vss vss sg13_lv_nmos w=1u l=0.13u
xnp7a nwl7 pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp7b nwl7 pb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp7 wl7 nwl7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn7 wl7 nwl7 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn8a nwl8 pa2 nwl8s vss sg13_lv_nmos w=1u l=0.13u
xnn8b nwl8s pb0 vss vss sg13_lv_nmos w=1u l=0.13u
xnp8a nwl8 pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp8b nwl8 pb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp8 wl8 nwl8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn8 wl8 nwl8 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn9a nwl9 pa2 nwl9s vss sg13_lv_nmos w=1u l=0.13u
xnn9b nwl9s pb1 vss vss sg13_lv_nmos w=1u l=0.13u
xnp9a nwl9 pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp9b nwl9 pb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp9 wl9 nwl9 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn9 wl9 nwl9 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn10a nwl10 pa2 nwl10s vss sg13_lv_nmos w=1u l=0.13u
xnn10b nwl10s pb2 vss vss sg13_lv_nmos w=1u l=0.13u
xnp10a nwl10 pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp10b nwl10 pb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp10 wl10 nwl10 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn10 wl10 nwl10 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn11a nwl11 pa2 nwl11s vss sg13_lv_nmos w=1u l=0.13u
xnn11b nwl11s pb3 vss vss sg13_lv_nmos w=1u l=0.13u
xnp11a nwl11 pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp11b nwl11 pb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp11 wl11 nwl11 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn11 wl11 nwl11 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn12a nwl12 pa3 nwl12s vss sg13_lv_nmos w=1u l=0.13u
xnn12b nwl12s pb0 vss vss sg13_lv_nmos w=1u l=0.13u
xnp12a nwl12 pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp12b nwl12 pb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp12 wl12 nwl12 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn12 wl12 nwl12 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn13a nwl13 pa3 nwl13s vss sg13_lv_nmos w=1u l=0.13u
xnn13b nwl13s pb1 vss vss sg13_lv_nmos w=1u l=0.13u
xnp13a nwl13 pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp13b nwl13 pb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp13 wl13 nwl13 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn13 wl13 nwl13 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn14a nwl14 pa3 nwl14s vss sg13_lv_nmos w=1u l=0.13u
xnn14b nwl14s pb2 vss vss sg13_lv_nmos w=1u l=0.13u
xnp14a nwl14 pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp14b nwl14 pb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp14 wl14 nwl14 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn14 wl14 nwl14 vss vss sg13_lv_nmos w=1.2u l=0.13u

* NAND2 stack 1u each: fast fall into the driver, pull-ups 1u end the word line
xnn15a nwl15 pa3 nwl15s vss sg13_lv_nmos w=1u l=0.13u
xnn15b nwl15s pb3 vss vss sg13_lv_nmos w=1u l=0.13u
xnp15a nwl15 pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp15b nwl15 pb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver 2.4u / 1.2u: 32 access gates and wire, about 30 fF, wl at 50% in time at ss
xdp15 wl15 nwl15 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn15 wl15 nwl15 vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends
