Sense enable load of one amplifier

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* inputs at a read's common mode through 1k
vin in_s 0 {vdd-0.6}
rinp in_s inp 1k
rinn in_s inn 1k
vlo lo_s 0 0
rtrim lo_s trim 1k
rtc2 lo_s tc2 1k
rtc1 lo_s tc1 1k
rtc0 lo_s tc0 1k
vhi hi_s 0 {vdd}
rtc3 hi_s tc3 1k

* sense enable from an ideal edge, for its charge
vsae sae 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)

* amplifier with 10 mV at its inputs
vdiff inp_d inp 0.01
xsa inp_d inn sae trim tc3 tc2 tc1 tc0 so sob vdd vss sa
xlso so_l so vdd vss sg13g2_inv_1
xlsob sob_l sob vdd vss sg13g2_inv_1

.csparam vsupply={vdd}

.control
save i(vsae) v(sae)
tran 2p 6n
meas tran qrise integ i(vsae) from=0.95n to=3.9n
meas tran qfall integ i(vsae) from=3.95n to=5.9n
* charge drawn by the rising edge over the swing
let rise_ff = -qrise/vsupply*1e15
let fall_ff = qfall/vsupply*1e15
echo "sae_load_rise_ff = $&rise_ff"
echo "sae_load_fall_ff = $&fall_ff"
.endc
.end
