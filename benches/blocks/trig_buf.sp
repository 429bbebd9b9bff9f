trigger buffer and arm latch
.include benches/fixtures.inc
.option reltol=1e-3 trtol=1

.param edge_fast=0.1n
.param edge_slow=2n

vdd vdd 0 {vdd}

* bias at code 16, one bank for each edge rate so that neither line kicks the other
xireff ireff 0 bench_iref
xirefs irefs 0 bench_iref
vhigh highs 0 {vdd}
vlow lows 0 0
rhigh highs high 50
rlow lows low 50
xbiasf ireff high low low low low low vbnf vbpf vdd 0 bias_bank
xbiass irefs high low low low low low vbns vbps vdd 0 bias_bank

* edges are 10 to 90 %, so the source ramps over 1.25 times the edge. The period is
* longer than the run because repeated pulses stopped it with 'timestep too small'.
vfast srcf 0 pulse(0 {vdd} 1n {1.25*edge_fast} {1.25*edge_fast} 4n 40n)
vslow srcs 0 pulse(0 {vdd} 1n {1.25*edge_slow} {1.25*edge_slow} 4n 40n)
rfast srcf trigf 50
rslow srcs trigs 50

* one buffer for each edge rate, loaded as in the macro by the arm latch and delay_line1;
* the line's TAP and OUT bound the positive lobe, so their offset stands for its width
xbf trigf af vdd 0 trig_buf
xlf af vdd armf vdd 0 arm_latch
xdf af armf low low bf tapf vbnf vbpf vdd 0 delay_line
caf af 0 10f
cbf bf 0 10f
xbs trigs as vdd 0 trig_buf
xls as vdd arms vdd 0 arm_latch
xds as arms low low bs taps vbns vbps vdd 0 delay_line
cas as 0 10f
cbs bs 0 10f

* arm latch cases: TRIG pulse with TX_EN low, TX_EN rising with TRIG low, TRIG pulse
* while armed, TX_EN falling with TRIG high, TX_EN rising with TRIG high, TRIG falling
vtrig srct 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0
+ 18n 0 18.1n {vdd} 30n {vdd} 30.1n 0)
rtrig srct trigt 50
vtx txin 0 pwl(0 0 6n 0 6.05n {vdd} 20n {vdd} 20.05n 0 24n 0 24.05n {vdd})
xtx txen txin vdd 0 sg13g2_buf_1
xbt trigt at vdd 0 trig_buf
xlt at txen armt vdd 0 arm_latch
xdt at armt low low bt tapt vbnf vbpf vdd 0 delay_line
cat at 0 10f

.control
save v(vdd) v(trigf) v(af) v(trigs) v(as) v(trigt) v(at) v(txen) v(armt) v(tapf) v(taps) v(bf) v(bs)
tran 1p 34n 0 2p
let supply = v(vdd)[0]
let half = 0.5*supply
let lo = 0.1*supply
let hi = 0.9*supply

meas tran dfr trig v(trigf) val=half rise=1 targ v(af) val=half rise=1
meas tran dff trig v(trigf) val=half fall=1 targ v(af) val=half fall=1
meas tran dsr trig v(trigs) val=half rise=1 targ v(as) val=half rise=1
meas tran dsf trig v(trigs) val=half fall=1 targ v(as) val=half fall=1
meas tran efr trig v(af) val=lo rise=1 targ v(af) val=hi rise=1
meas tran eff trig v(af) val=hi fall=1 targ v(af) val=lo fall=1
meas tran esr trig v(as) val=lo rise=1 targ v(as) val=hi rise=1
meas tran esf trig v(as) val=hi fall=1 targ v(as) val=lo fall=1

let delay_fast_rise_ps = dfr*1e12
let delay_fast_fall_ps = dff*1e12
let delay_slow_rise_ps = dsr*1e12
let delay_slow_fall_ps = dsf*1e12
let delay_spread_rise_ps = (dsr-dfr)*1e12
let delay_spread_fall_ps = (dsf-dff)*1e12
let edge_fast_rise_ps = efr*1e12
let edge_fast_fall_ps = eff*1e12
let edge_slow_rise_ps = esr*1e12
let edge_slow_fall_ps = esf*1e12
echo "trig_buf.delay_fast_rise_ps = $&delay_fast_rise_ps"
echo "trig_buf.delay_fast_fall_ps = $&delay_fast_fall_ps"
echo "trig_buf.delay_slow_rise_ps = $&delay_slow_rise_ps"
echo "trig_buf.delay_slow_fall_ps = $&delay_slow_fall_ps"
echo "trig_buf.delay_spread_rise_ps = $&delay_spread_rise_ps"
echo "trig_buf.delay_spread_fall_ps = $&delay_spread_fall_ps"
echo "trig_buf.edge_fast_rise_ps = $&edge_fast_rise_ps"
echo "trig_buf.edge_fast_fall_ps = $&edge_fast_fall_ps"
echo "trig_buf.edge_slow_rise_ps = $&edge_slow_rise_ps"
echo "trig_buf.edge_slow_fall_ps = $&edge_slow_fall_ps"

* select output, and the line delay from TAP to OUT that bounds the positive lobe
meas tran tfr trig v(tapf) val=lo rise=1 targ v(tapf) val=hi rise=1
meas tran tsr trig v(taps) val=lo rise=1 targ v(taps) val=hi rise=1
meas tran lf trig v(tapf) val=half rise=1 targ v(bf) val=half rise=1
meas tran ls trig v(taps) val=half rise=1 targ v(bs) val=half rise=1
let tap_edge_fast_ps = tfr*1e12
let tap_edge_slow_ps = tsr*1e12
let line_fast_ps = lf*1e12
let line_slow_ps = ls*1e12
let line_edge_diff_ps = (ls-lf)*1e12
echo "trig_buf.tap_edge_fast_ps = $&tap_edge_fast_ps"
echo "trig_buf.tap_edge_slow_ps = $&tap_edge_slow_ps"
echo "trig_buf.line_fast_ps = $&line_fast_ps"
echo "trig_buf.line_slow_ps = $&line_slow_ps"
echo "trig_buf.line_edge_diff_ps = $&line_edge_diff_ps"

* arm latch: levels in each case, and the disarm and re-arm delays
meas tran arm_idle max v(armt) from=0.5n to=5.9n
meas tran arm_low_trig min v(armt) from=8n to=19.9n
meas tran arm_high_trig max v(armt) from=21n to=30n
meas tran arm_after max v(armt) from=32n to=34n
meas tran disarm trig v(txen) val=half fall=1 targ v(armt) val=half fall=1
meas tran rearm trig v(trigt) val=half fall=3 targ v(armt) val=half rise=2
let disarm_ps = disarm*1e12
let rearm_ps = rearm*1e12
echo "trig_buf.arm_idle_v = $&arm_idle"
echo "trig_buf.arm_held_min_v = $&arm_low_trig"
echo "trig_buf.arm_blocked_max_v = $&arm_high_trig"
echo "trig_buf.arm_rearmed_v = $&arm_after"
echo "trig_buf.disarm_ps = $&disarm_ps"
echo "trig_buf.rearm_ps = $&rearm_ps"
.endc
.end
