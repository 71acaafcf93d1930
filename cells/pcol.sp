* Precharge-and-hold column
.subckt pcol bl blb pc vcl vdda vss

* precharge from vcl
* 1.2u/0.8u: L 0.8u keeps Vt 0.1 V under vdda - vcl at sf 0 C; W tracks the recovering vcl
* within 5 mV at the next edge after a write at sf, where 1.0u left 5.2 mV in the macro
xpb bl pc vcl vss sg13_lv_nmos w=1.2u l=0.8u
xpbb blb pc vcl vss sg13_lv_nmos w=1.2u l=0.8u

* equalize
* min width: what is left 6 ns after a write is vcl's own recovery, common to both lines, so a
* wider equalizer only loads pc
xeq bl pc blb vss sg13_lv_nmos w=0.15u l=0.8u

* cross-coupled holders
* min PMOS: keeps the high bitline at vcl against leakage
xhb bl blb vcl vdda sg13_lv_pmos w=0.15u l=0.13u
xhbb blb bl vcl vdda sg13_lv_pmos w=0.15u l=0.13u
.ends
