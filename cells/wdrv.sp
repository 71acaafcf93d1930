* Write driver
.subckt wdrv d wde dl dlb vdd vss

* invert the data
* drives one NAND2 input
xdbp db d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdbn db d vss vss sg13_lv_nmos w=0.3u l=0.13u

* gate the pull-down on dlb with wde
* NAND2 stack 0.8u each, pull-ups 0.5u: drive one pull-down gate
xn1a ng1 wde ng1s vss sg13_lv_nmos w=0.8u l=0.13u
xn1b ng1s d vss vss sg13_lv_nmos w=0.8u l=0.13u
xp1a ng1 wde vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp1b ng1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 1.2u / 0.5u: drives the two 1u pull-down gates
xgp1 g1 ng1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xgn1 g1 ng1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* stack of two 1u: a tenth of the single 2u device's leakage from dlb at vcl in standby, and
* still stronger than the series mux device (W 1u, L 1.2u): the cell flips 0.64 ns after wde at sf
xpd1a dlb g1 pd1 vss sg13_lv_nmos w=1u l=0.13u
xpd1b pd1 g1 vss vss sg13_lv_nmos w=1u l=0.13u

* gate the pull-down on dl with wde
* NAND2 stack 0.8u each, pull-ups 0.5u: drive one pull-down gate
xn0a ng0 wde ng0s vss sg13_lv_nmos w=0.8u l=0.13u
xn0b ng0s db vss vss sg13_lv_nmos w=0.8u l=0.13u
xp0a ng0 wde vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp0b ng0 db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 1.2u / 0.5u: drives the two 1u pull-down gates
xgp0 g0 ng0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xgn0 g0 ng0 vss vss sg13_lv_nmos w=0.5u l=0.13u
* stack of two 1u: a tenth of the single 2u device's leakage from dl at vcl in standby, and
* still stronger than the series mux device (W 1u, L 1.2u): the cell flips 0.64 ns after wde at sf
xpd0a dl g0 pd0 vss sg13_lv_nmos w=1u l=0.13u
xpd0b pd0 g0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
