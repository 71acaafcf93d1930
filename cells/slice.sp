* Read slice of one data bit
.subckt slice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl pc sae stby wake trim tc3 tc2 tc1 tc0 dl dlb so sob vdda vdd vss

* clamp and source-line switch
xclamp vcl sl stby wake vdda vss clamp

* precharge-and-hold columns
xpcol0 bl0 blb0 pc vcl vdda vss pcol
xpcol1 bl1 blb1 pc vcl vdda vss pcol
xpcol2 bl2 blb2 pc vcl vdda vss pcol
xpcol3 bl3 blb3 pc vcl vdda vss pcol

* column mux
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 pc vcl dl dlb vdda vss mux4

* sense amplifier
xsa dl dlb sae trim tc3 tc2 tc1 tc0 so sob vdd vss sa
.ends
