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
* 1.2u / 0.5u: drives the 2u pull-down gate
xgp1 g1 ng1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xgn1 g1 ng1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2u: several times the series mux device (W 1u, L 0.8u), so the mux sets the write current
xpd1 dlb g1 vss vss sg13_lv_nmos w=2u l=0.13u

* gate the pull-down on dl with wde
* NAND2 stack 0.8u each, pull-ups 0.5u: drive one pull-down gate
xn0a ng0 wde ng0s vss sg13_lv_nmos w=0.8u l=0.13u
xn0b ng0s db vss vss sg13_lv_nmos w=0.8u l=0.13u
xp0a ng0 wde vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp0b ng0 db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 1.2u / 0.5u: drives the 2u pull-down gate
xgp0 g0 ng0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xgn0 g0 ng0 vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2u: several times the series mux device (W 1u, L 0.8u), so the mux sets the write current
xpd0 dl g0 vss vss sg13_lv_nmos w=2u l=0.13u
.ends
