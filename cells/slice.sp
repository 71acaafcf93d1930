* Read slice of one data bit
.subckt slice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl pc sae stby wake trim tc3 tc2 tc1 tc0 dl dlb so sob vdda vdd vss

* clamp and source-line switch
xclamp vcl sl stby wake vdda vss clamp

* vcl decoupling to vdda
* MIM 26u x 26u, 1 pF: columns within 2.2 mV of vcl 6 ns after a write at sf, 1.32 V, 85 C
* A MOS capacitor's gate current raised the cold standby level of vcl, and the MIM has none.
xdc vcl vdda cap_cmim w=26u l=26u

* precharge-and-hold columns
xpcol0 bl0 blb0 pc vcl vdda vss pcol
xpcol1 bl1 blb1 pc vcl vdda vss pcol
xpcol2 bl2 blb2 pc vcl vdda vss pcol
xpcol3 bl3 blb3 pc vcl vdda vss pcol

* Hold the dl precharge off until sae falls
* A read near the crossing at ff was still deciding when pc returned, and the mismatch of the dl
* precharge devices then moved its offset by up to 3.5 mV at 85 C, so pcd = pc and not sae. Trim
* firings release it the same way, so that they decide on the network of a read.
* min inverter: one gate input
xpcbp pcb pc vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpcbn pcb pc vss vss sg13_lv_nmos w=0.15u l=0.13u
* NOR2 1u/0.5u: about 30 fF of dl precharge and equalize gates, restored soon after sae falls
xpdp1 pdm pcb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdp2 pcd sae pdm vdd sg13_lv_pmos w=1u l=0.13u
xpdn1 pcd pcb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdn2 pcd sae vss vss sg13_lv_nmos w=0.5u l=0.13u

* column mux
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 pcd vcl dl dlb vdda vss mux4

* sense amplifier
xsa dl dlb sae trim tc3 tc2 tc1 tc0 so sob vdd vss sa
.ends
