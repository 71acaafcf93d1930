* Column decoder
.subckt coldec a1 a0 cse cs0 cs1 cs2 cs3 vdd vss

* invert the column address
* drives two NAND3 inputs
xa1bp a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa1bn a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa0bp a0b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa0bn a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* decode with cse, NAND3 and select driver
* 3x stack 1.2u each: fast fall from cse
xn0a ncs0 cse ncs0s1 vss sg13_lv_nmos w=1.2u l=0.13u
xn0b ncs0s1 a1b ncs0s2 vss sg13_lv_nmos w=1.2u l=0.13u
xn0c ncs0s2 a0b vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.6u: returns the select low after cse
xp0a ncs0 cse vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp0b ncs0 a1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp0c ncs0 a0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* driver 3u / 1.2u: eight mux gates W 1u L 0.8u and 80 um of wire, about 70 fF
xdp0 cs0 ncs0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn0 cs0 ncs0 vss vss sg13_lv_nmos w=1.2u l=0.13u

* 3x stack 1.2u each: fast fall from cse
xn1a ncs1 cse ncs1s1 vss sg13_lv_nmos w=1.2u l=0.13u
xn1b ncs1s1 a1b ncs1s2 vss sg13_lv_nmos w=1.2u l=0.13u
xn1c ncs1s2 a0 vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.6u: returns the select low after cse
xp1a ncs1 cse vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp1b ncs1 a1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp1c ncs1 a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* driver 3u / 1.2u: eight mux gates W 1u L 0.8u and 80 um of wire, about 70 fF
xdp1 cs1 ncs1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn1 cs1 ncs1 vss vss sg13_lv_nmos w=1.2u l=0.13u

* 3x stack 1.2u each: fast fall from cse
xn2a ncs2 cse ncs2s1 vss sg13_lv_nmos w=1.2u l=0.13u
xn2b ncs2s1 a1 ncs2s2 vss sg13_lv_nmos w=1.2u l=0.13u
xn2c ncs2s2 a0b vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.6u: returns the select low after cse
xp2a ncs2 cse vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2b ncs2 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2c ncs2 a0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* driver 3u / 1.2u: eight mux gates W 1u L 0.8u and 80 um of wire, about 70 fF
xdp2 cs2 ncs2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn2 cs2 ncs2 vss vss sg13_lv_nmos w=1.2u l=0.13u

* 3x stack 1.2u each: fast fall from cse
xn3a ncs3 cse ncs3s1 vss sg13_lv_nmos w=1.2u l=0.13u
xn3b ncs3s1 a1 ncs3s2 vss sg13_lv_nmos w=1.2u l=0.13u
xn3c ncs3s2 a0 vss vss sg13_lv_nmos w=1.2u l=0.13u
* 0.6u: returns the select low after cse
xp3a ncs3 cse vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp3b ncs3 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp3c ncs3 a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* driver 3u / 1.2u: eight mux gates W 1u L 0.8u and 80 um of wire, about 70 fF
xdp3 cs3 ncs3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn3 cs3 ncs3 vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends
