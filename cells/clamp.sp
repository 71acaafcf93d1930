* Split clamp and source-line switch
.subckt clamp vcl sl stby wake vdda vss

* invert stby
* min inverter: drives three small gates
xsbp stbyb stby vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xsbn stbyb stby vss vss sg13_lv_nmos w=0.15u l=0.13u

* wide diode, off in standby
* 2u switch: drop under 20 mV at precharge current
xws wide stby vdda vdda sg13_lv_pmos w=2u l=0.13u
* 1u short diode: Vsg at the bleed above the pass devices' Vt at sf
xdw vcl vcl wide vdda sg13_lv_pmos w=1u l=0.13u

* narrow diode, always on
* min short diode: largest drop at array leakage (0.3u left sl 0.22 V below vdda at ff)
xdn vcl vcl vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* bleed while awake
* long channel: about 3 uA from vcl, lowest Vt for its length
xbl vcl stbyb vss vss sg13_lv_nmos w=0.15u l=6u

* wake pull-down through an NMOS diode, so that it fades near one NMOS threshold
* diode 0.3u/1u: the long channel's lower Vt stops it within 30 mV of the awake vcl at ss and sf
xwkd vcl vcl wkm vss sg13_lv_nmos w=0.3u l=1u
* switch 0.3u/0.5u: on during the wake cycle only, tens of uA while vcl is high
xwk wkm wake vss vss sg13_lv_nmos w=0.3u l=0.5u

* source-line switch to vdda while awake
* 2u: carries the write and read current of 64 cells
xsla sl stby vdda vdda sg13_lv_pmos w=2u l=0.13u

* source-line switch to vcl in standby
* 0.5u PMOS: Vsg equals vcl, ample for leakage current
xslc sl stbyb vcl vdda sg13_lv_pmos w=0.5u l=0.13u
.ends
