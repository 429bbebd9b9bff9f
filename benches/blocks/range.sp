range bench: line 1 with the bias bank as in the macro, ring count and lone lobe against the code
* The start of the ring kicks VBN up and VBP down by about a millivolt, and the bank takes some
* 300 ns to bring them back, so the period is averaged over the last 100 ns of a 400 ns ring only.
* search_count takes the ring from its third rise instead, as the search's window does.
* F + S/(6 + code) is fitted through codes 2 and 29 to the rising delay (TAP1 to B) and to the
* lobe at P. units_585 is the bank current a 585 ps lobe needs, and the third run is at the code
* that this means, clamped to 0..31 (1000 units stands for a lobe that no current brings down).
* No XSPICE instance is present, so trtol is set here. Against reltol 1e-4 and a 10 ps maximum step
* at typ these settings held the lobes within 0.5 ps and the ring count within 0.12 % on the cells
* of release 0.3.
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

.param code=2
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param t_fire=2n t_release=6n t_disarm=11n t_ring=13n

* supplies: every supply pin through its bond wire from the bench source, each with its 0 V
* source at the bench side
vsupply supply 0 {vdd}
vvdd supply vdd_bench 0
xvdd vdd_bench vdd bench_supply
vvddo supply vddo_bench 0
xvddo vddo_bench vddo bench_supply
vvss vss_bench 0 0
xvss vss_bench vss bench_supply
vvsso vsso_bench 0 0
xvsso vsso_bench vsso bench_supply
xiref iref 0 bench_iref

* code, power-down, ring and transmit enables through the kit buffers that the logic drives them
* with, and the wire loads of cells/pulser.sp
vcode4 c4i 0 {b4*vdd}
vcode3 c3i 0 {b3*vdd}
vcode2 c2i 0 {b2*vdd}
vcode1 c1i 0 {b1*vdd}
vcode0 c0i 0 {b0*vdd}
vpd pdi 0 0
vring_en ring_eni 0 pwl(0 0 {t_ring} 0 {t_ring+100p} {vdd})
vtx_en tx_eni 0 pwl(0 {vdd} {t_disarm} {vdd} {t_disarm+100p} 0)
xbc4 code4 c4i vdd vss sg13g2_buf_1
xbc3 code3 c3i vdd vss sg13g2_buf_1
xbc2 code2 c2i vdd vss sg13g2_buf_1
xbc1 code1 c1i vdd vss sg13g2_buf_1
xbc0 code0 c0i vdd vss sg13g2_buf_1
xbpd pd pdi vdd vss sg13g2_buf_1
xbring ring_en ring_eni vdd vss sg13g2_buf_1
xbtx tx_en tx_eni vdd vss sg13g2_buf_1
cw_code4 code4 vss 5f
cw_code3 code3 vss 5f
cw_code2 code2 vss 5f
cw_code1 code1 vss 5f
cw_code0 code0 vss 5f
cw_ring_en ring_en vss 5f
cw_tx_en tx_en vss 5f

* one trigger through 50 ohm into the transmitter's trig_buf
vtrig trig_source 0 pwl(0 0 {t_fire} 0 {t_fire+100p} {vdd} {t_release} {vdd} {t_release+100p} 0)
rtrig trig_source trig 50

xtx trig pd iref code4 code3 code2 code1 code0 ring_en tx_en ring outp outn vdd vss vddo vsso
+ transmitter
xantenna outp outn 0 bench_antenna

* RING into the logic's input buffer and route, as in the macro
xbin ring_in ring vdd vss sg13g2_buf_1
cring ring_in vss 20f

.option reltol=1e-3 trtol=1 klu
.save v(supply) v(xtx.xcore.tap1) v(xtx.xcore.b) v(xtx.xcore.p)

.control
* ring window: RING_EN at 13 ns (t_ring), 400 ns of ring, settled part from 300 ns on
let t_en = 13e-9
let t_settle = 300e-9
let t_window = 400e-9
let lobe_aim = 585e-12
set runcode = 2
let pass = 0
foreach tag c2 c29 cneed
  let pass = pass + 1
  alterparam code = $runcode
  reset
  tran 5p 415n 0 50p
  let vh = 0.5*v(supply)[0]

  * lone trigger: the first rises of TAP1 and B, and the lobe at P
  meas tran tap_rise when v(xtx.xcore.tap1)=$&vh rise=1
  meas tran b_rise when v(xtx.xcore.b)=$&vh rise=1
  meas tran p_rise when v(xtx.xcore.p)=$&vh rise=1
  meas tran p_fall when v(xtx.xcore.p)=$&vh fall=1

  * ring: rises of B counted from RING_EN; each index is taken from a period measured just
  * before it, so every rise asked for lies inside the run
  meas tran r_first when v(xtx.xcore.b)=$&vh rise=3 td=$&t_en
  meas tran r_second when v(xtx.xcore.b)=$&vh rise=4 td=$&t_en
  let k_settle = 3 + floor(t_settle/(r_second - r_first))
  meas tran r_settle when v(xtx.xcore.b)=$&vh rise=$&k_settle td=$&t_en
  let k_next = k_settle + 1
  meas tran r_next when v(xtx.xcore.b)=$&vh rise=$&k_next td=$&t_en
  let k_last = k_settle + floor((t_en + t_window - r_settle)/(r_next - r_settle)) - 1
  meas tran r_last when v(xtx.xcore.b)=$&vh rise=$&k_last td=$&t_en
  let period = (r_last - r_settle)/(k_last - k_settle)
  let period_search = (r_last - r_first)/(k_last - 3)

  let ring_count = t_window/period
  let search_count = t_window/period_search
  let rise = b_rise - tap_rise
  let lobe = p_fall - p_rise
  let rise_ps = rise*1e12
  let lobe_ps = lobe*1e12
  let lobe_less_half_ring_ps = (lobe - period/2)*1e12
  let rise_less_half_ring_ps = (rise - period/2)*1e12
  let ring_periods = k_last - k_settle
  echo "range.ring_count_$tag = $&ring_count"
  echo "range.search_count_$tag = $&search_count"
  echo "range.ring_periods_$tag = $&ring_periods"
  echo "range.rise_ps_$tag = $&rise_ps"
  echo "range.lobe_ps_$tag = $&lobe_ps"
  echo "range.lobe_less_half_ring_ps_$tag = $&lobe_less_half_ring_ps"
  echo "range.rise_less_half_ring_ps_$tag = $&rise_less_half_ring_ps"
  set rise_$tag = "$&rise"
  set lobe_$tag = "$&lobe"

  if pass = 1
    set runcode = 29
  end
  if pass = 2
    * fits through codes 2 and 29: x = 1/(6 + code)
    let dx = 1/8 - 1/35
    let s_rise = ($rise_c2 - $rise_c29)/dx
    let f_rise = $rise_c2 - s_rise/8
    let s_lobe = ($lobe_c2 - $lobe_c29)/dx
    let f_lobe = $lobe_c2 - s_lobe/8
    let f_ps = f_rise*1e12
    let lobe_f_ps = f_lobe*1e12
    let units_585 = 1000
    if lobe_aim > f_lobe
      let units_585 = s_lobe/(lobe_aim - f_lobe)
    end
    let code_585 = floor(units_585 - 6 + 0.5)
    let code_run = code_585
    if code_run < 0
      let code_run = 0
    end
    if code_run > 31
      let code_run = 31
    end
    echo "range.f_ps = $&f_ps"
    echo "range.lobe_f_ps = $&lobe_f_ps"
    echo "range.units_585 = $&units_585"
    echo "range.code_585 = $&code_585"
    echo "range.code_run = $&code_run"
    set runcode = "$&code_run"
  end
end
.endc
.end
