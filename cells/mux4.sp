* Column mux 4:1 with dl precharge
.subckt mux4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 pc vcl dl dlb vdda vss

* pass devices
* 1u/1.2u: passes vcl at sf 0 C, flips a cell in about 1 ns on a write
xm0 bl0 cs0 dl vss sg13_lv_nmos w=1u l=1.2u
xm0b blb0 cs0 dlb vss sg13_lv_nmos w=1u l=1.2u
xm1 bl1 cs1 dl vss sg13_lv_nmos w=1u l=1.2u
xm1b blb1 cs1 dlb vss sg13_lv_nmos w=1u l=1.2u
xm2 bl2 cs2 dl vss sg13_lv_nmos w=1u l=1.2u
xm2b blb2 cs2 dlb vss sg13_lv_nmos w=1u l=1.2u
xm3 bl3 cs3 dl vss sg13_lv_nmos w=1u l=1.2u
xm3b blb3 cs3 dlb vss sg13_lv_nmos w=1u l=1.2u

* dl precharge from vcl
* 1.4u/0.8u: restores dl with the sense-pair gates in 6 ns at sf
xpd dl pc vcl vss sg13_lv_nmos w=1.4u l=0.8u
xpdb dlb pc vcl vss sg13_lv_nmos w=1.4u l=0.8u

* equalize
* min width, L 0.8u for the pass rule: the residue after a write follows vcl on both lines alike
xeq dl pc dlb vss sg13_lv_nmos w=0.15u l=0.8u
.ends
