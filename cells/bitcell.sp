* 6T bitcell
.subckt bitcell bl blb wl sl vdda vss

* pull-downs
* 0.25u L=0.13u: near the off-current minimum in W (narrow-width effect), ratio 1.25 over the access device
xpd0 q qb vss vss sg13_lv_nmos w=0.25u l=0.13u
* 0.25u L=0.13u: matched to xpd0
xpd1 qb q vss vss sg13_lv_nmos w=0.25u l=0.13u

* access devices
* 0.2u L=0.13u: least off-current from the bitline at ff 85 C, read current still several times the sf need
xpa0 bl wl q vss sg13_lv_nmos w=0.2u l=0.13u
* 0.2u L=0.13u: matched to xpa0
xpa1 blb wl qb vss sg13_lv_nmos w=0.2u l=0.13u

* loads on the source line, n-well at vdda
* 0.15u L=0.3u: a third of the L=0.13u off-current, weak load eases the write at sf
xpu0 q qb sl vdda sg13_lv_pmos w=0.15u l=0.3u
* 0.15u L=0.3u: matched to xpu0
xpu1 qb q sl vdda sg13_lv_pmos w=0.15u l=0.3u
.ends
