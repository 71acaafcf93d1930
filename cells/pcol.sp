* Precharge-and-hold column
.subckt pcol bl blb pc vcl vdda vss

* precharge from vcl
* 1.2u/0.8u: L 0.8u keeps Vt 0.1 V under vdda - vcl at sf 0 C; W restores a written bitline in 6 ns at sf
xpb bl pc vcl vss sg13_lv_nmos w=1.2u l=0.8u
xpbb blb pc vcl vss sg13_lv_nmos w=1.2u l=0.8u

* equalize
* 0.8u/0.8u: same pass rule, brings the pair together ahead of precharge
xeq bl pc blb vss sg13_lv_nmos w=0.8u l=0.8u

* cross-coupled holders
* min PMOS: keeps the high bitline at vcl against leakage
xhb bl blb vcl vdda sg13_lv_pmos w=0.15u l=0.13u
xhbb blb bl vcl vdda sg13_lv_pmos w=0.15u l=0.13u
.ends
