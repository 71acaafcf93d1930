* Split clamp and source-line switch
.subckt clamp vcl sl stby wake vdda vss

* invert stby
* 0.3u/0.3u PMOS: a third of the short device's leakage from vdda in standby, drives four small gates
xsbp stbyb stby vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xsbn stbyb stby vss vss sg13_lv_nmos w=0.15u l=0.13u

* wide diode, off in standby
* 2u switch: drop under 20 mV at precharge current
xws wide stby vdda vdda sg13_lv_pmos w=2u l=0.13u
* 1u short diode: Vsg at the bleed above the pass devices' Vt at sf
xdw vcl vcl wide vdda sg13_lv_pmos w=1u l=0.13u

* narrow diode pair, always on
* min short PMOS diode: largest drop of one PMOS at the array's leakage
xdn1 dnm dnm vdda vdda sg13_lv_pmos w=0.15u l=0.13u
* min short NMOS diode under it: its drop follows the NMOS, so it is deep at ff, where the cells
* leak most, but not at fs, where a second PMOS diode left sl at 0.26 V and lost a cell
xdnn dnm dnm vcl vss sg13_lv_nmos w=0.15u l=0.13u

* bleed while awake
* long channel: about 3 uA from vcl, lowest Vt for its length
xbl vcl stbyb blm vss sg13_lv_nmos w=0.15u l=6u
* short footer: the long bleed's low Vt leaks 2 nA at ff 85 C, the min short device a fifth of that
xblf blm stbyb vss vss sg13_lv_nmos w=0.15u l=0.13u

* wake pull-down through an NMOS diode, so that it fades near one NMOS threshold
* diode 0.2u/1u: the long channel's lower Vt stops it near the awake vcl at ss and sf; 0.3u
* pulled vcl 63 mV under it at tt, where standby now leaves vcl lower. With the slice's vcl
* capacitor the wake cycle ends up to 67 mV above the awake vcl at ss and sf, and the first reads pass.
xwkd vcl vcl wkm vss sg13_lv_nmos w=0.2u l=1u
* switch 0.3u/0.13u: on during the wake cycle only, L 0.13u for its high Vt (0.3u/0.5u leaked 5 nA at ff 85 C)
xwk wkm wake vss vss sg13_lv_nmos w=0.3u l=0.13u

* source-line switch to vdda while awake
* 2u: carries the write and read current of 64 cells
xsla sl stby vdda vdda sg13_lv_pmos w=2u l=0.13u

* source-line switch to vcl in standby
* 0.5u PMOS: Vsg equals vcl, ample for leakage current
xslc sl stbyb vcl vdda sg13_lv_pmos w=0.5u l=0.13u
.ends
