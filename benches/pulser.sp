pulser: whole transmitter with its trim search, power-down and triggers
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
.param t_pd_off=1u t_rst=1.1u t_abort=2.5u t_abort_end=2.7u t_search_trig=5u
.param t_fire1=9u t_fire2=10u t_sleep=11u t_held=50u t_wake=111u t_held_end=118u t_fire3=120u
.param t_stop=122u
.csparam vdd={vdd}
.csparam t_fire1={t_fire1}
.csparam t_fire2={t_fire2}
.csparam t_fire3={t_fire3}

* supply and reference, each through its pin's 0 V source
vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd 0
xref iref_source 0 bench_iref
viref iref_source iref 0

* trigger through 50 ohm: a trigger during the search, 0.1 and 2 ns edges, held high across the wake
vtrigger trigger_source 0 pwl(0 0
+ {t_search_trig} 0 {t_search_trig+100p} {vdd} {t_search_trig+10n} {vdd} {t_search_trig+10.1n} 0
+ {t_fire1} 0 {t_fire1+100p} {vdd} {t_fire1+10n} {vdd} {t_fire1+10.1n} 0
+ {t_fire2} 0 {t_fire2+2n} {vdd} {t_fire2+12n} {vdd} {t_fire2+14n} 0
+ {t_held} 0 {t_held+100p} {vdd} {t_held_end} {vdd} {t_held_end+100p} 0
+ {t_fire3} 0 {t_fire3+100p} {vdd} {t_fire3+10n} {vdd} {t_fire3+10.1n} 0)
rtrigger trigger_source trig 50

* power-down, reset and clock
vpd pd 0 pwl(0 {vdd} {t_pd_off} {vdd} {t_pd_off+200p} 0
+ {t_abort} 0 {t_abort+200p} {vdd} {t_abort_end} {vdd} {t_abort_end+200p} 0
+ {t_sleep} 0 {t_sleep+200p} {vdd} {t_wake} {vdd} {t_wake+200p} 0)
vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+200p} {vdd})
* the clock stops through the long power-down and is back before PD falls
vclock clock_free 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
vclock_on clock_on 0 pwl(0 {vdd} {t_sleep+1u} {vdd} {t_sleep+1u+1n} 0 {t_wake-1u} 0 {t_wake-1u+1n} {vdd})
bclock clk 0 v=min(v(clock_free), v(clock_on))

* trim logic in icarus; its outputs reach the pulser through kit buffers
aadc [clk rst_n pd ring_in] [clk_d rst_n_d pd_d ring_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alogic [clk_d rst_n_d pd_d ring_d] [c4_d c3_d c2_d c1_d c0_d ring_en_d tx_en_d ready_d trim_ok_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"] delay=1p
adac [c4_d c3_d c2_d c1_d c0_d ring_en_d tx_en_d ready_d trim_ok_d]
+ [c4_l c3_l c2_l c1_l c0_l ring_en_l tx_en_l ready_l trim_ok_l] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
xb4 c4 c4_l vdd 0 sg13g2_buf_1
xb3 c3 c3_l vdd 0 sg13g2_buf_1
xb2 c2 c2_l vdd 0 sg13g2_buf_1
xb1 c1 c1_l vdd 0 sg13g2_buf_1
xb0 c0 c0_l vdd 0 sg13g2_buf_1
xbring ring_en ring_en_l vdd 0 sg13g2_buf_1
xbtx tx_en tx_en_l vdd 0 sg13g2_buf_1
xbready ready ready_l vdd 0 sg13g2_buf_1
xbok trim_ok trim_ok_l vdd 0 sg13g2_buf_1
xbin ring_in ring vdd 0 sg13g2_buf_1
cready ready 0 20f
ctrim_ok trim_ok 0 20f
cring ring_in 0 20f

* the macro and its antenna
xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn vdd 0 pulser
xantenna outp outn 0 bench_antenna

.option reltol=1e-3
.save v(outp) v(outn) v(xp.xcore.b) v(clk) v(ring_en) v(ready) v(trim_ok) v(c4) v(c3) v(c2) v(c1) v(c0) v(iref)

.control
tran 5p 122u 0 5n
let ring = v(xp.xcore.b)
let code = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd
set filetype=binary
write pulser.raw v(outp) v(outn) ring v(clk) v(ring_en) v(ready) code
echo "fire $&t_fire1 $&t_fire2 $&t_fire3" > schedule.txt
echo "vdd $&vdd" >> schedule.txt
meas tran iref_pin_max max v(iref) from=3u to=10.9u
let iref_pin_mv = iref_pin_max * 1000
echo "iref_pin_mv = $&iref_pin_mv"
meas tran trim_ok_end find v(trim_ok) at=121.9u
let trim_ok_level = trim_ok_end / vdd
echo "trim_ok = $&trim_ok_level"
.endc
.end
