Output latch with a stand-in sense amplifier

* Supply
vsup vdd 0 {vdd}

* Fire sob in cycles 0 and 3, so in cycle 1, nothing in cycles 2 and 4
* Each source is inverted by a kit inverter, so a high pulse here is a falling sense output.
vsob sobs 0 pwl(0 0 {2n+1.5n} 0 {2n+1.5n+50p} {vdd} {2n+3n} {vdd} {2n+3n+50p} 0
+ {2n+3*tclk+1.5n} 0 {2n+3*tclk+1.5n+50p} {vdd} {2n+3*tclk+3n} {vdd} {2n+3*tclk+3n+50p} 0)
vso sos 0 pwl(0 0 {2n+tclk+1.5n} 0 {2n+tclk+1.5n+50p} {vdd} {2n+tclk+3n} {vdd} {2n+tclk+3n+50p} 0)
rsob sobs sobr 1k
rso sos sor 1k
xsob sob sobr vdd 0 sg13g2_inv_1
xso so sor vdd 0 sg13g2_inv_1

xdut so sob q vdd 0 dout

* Load q with wire and one kit buffer
xcq q 0 cparasitic c=10f
xbq qb q vdd 0 sg13g2_buf_1
xcqb qb 0 cparasitic c=2f

* Mark the cycle edges for the checks
vmark mark 0 pulse(0 1 2n 10p 10p {tclk/2} {tclk})

.tran 5p {2n+5*tclk+1n}

.control
save vdd so sob q mark
run

* Find the supply and the cycle ends
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2
meas tran m1 when v(mark)=0.5 rise=2
meas tran m2 when v(mark)=0.5 rise=3
meas tran m3 when v(mark)=0.5 rise=4
meas tran m4 when v(mark)=0.5 rise=5
meas tran m5 when v(mark)=0.5 rise=6
let tend0 = m1 - 0.1n
let tend1 = m2 - 0.1n
let tend2 = m3 - 0.1n
let tend3 = m4 - 0.1n
let tend4 = m5 - 0.1n

* Time q after the firings of cycles 1 and 3, which start from a known q
meas tran t1 trig v(sob) val=$&half fall=1 td=$&m3 targ v(q) val=$&half rise=1 td=$&m3
meas tran t0 trig v(so) val=$&half fall=1 td=$&m1 targ v(q) val=$&half fall=1 td=$&m1
let dout_rise_ns = t1*1e9
let dout_fall_ns = t0*1e9
let dout_delay_ns = (dout_rise_ns + dout_fall_ns + abs(dout_rise_ns - dout_fall_ns))/2
echo "dout_rise_ns = $&dout_rise_ns"
echo "dout_fall_ns = $&dout_fall_ns"
echo "dout_delay_ns = $&dout_delay_ns"

* Check that q holds through the cycles without firing
let qerr = 0
meas tran qend0 find v(q) at=$&tend0
meas tran qend1 find v(q) at=$&tend1
meas tran qend2 find v(q) at=$&tend2
meas tran qend3 find v(q) at=$&tend3
meas tran qend4 find v(q) at=$&tend4
meas tran qmax2 max v(q) from=$&tend1 to=$&tend2
meas tran qmin4 min v(q) from=$&tend3 to=$&tend4
let hold_errors = (qend0 lt half) + (qend1 gt half) + (qend2 gt half) + (qend3 lt half) + (qend4 lt half)
let hold_errors = hold_errors + (qmax2 gt half) + (qmin4 lt half)
echo "hold_errors = $&hold_errors"
.endc
.end
