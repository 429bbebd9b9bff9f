power: average supply and reference power at a 1 MHz pulse rate after the search
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* trim logic share, not in the transistor run: clock into its gate while CLK runs, and leakage
.param logic_clock_uw=0.3 logic_leakage_uw=0.03
.csparam vdd={vdd}
.csparam logic_uw={logic_clock_uw+logic_leakage_uw}

vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd 0
xref iref_source 0 bench_iref
viref iref_source iref 0

* triggers at 1 MHz once READY is up
vtrigger trigger_source 0 pulse(0 {vdd} 7u 100p 100p 10n 1u)
rtrigger trigger_source trig 50
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
vrst rst_n 0 pwl(0 0 0.6u 0 0.6002u {vdd})
* the clock stops once READY is up, as it may
vclock clock_free 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
vclock_on clock_on 0 pwl(0 {vdd} 6.8u {vdd} 6.801u 0)
bclock clk 0 v=min(v(clock_free), v(clock_on))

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

xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn vdd 0 pulser
xantenna outp outn 0 bench_antenna

.option reltol=1e-3
.save i(vvdd) i(viref) v(ready) v(outp) v(outn)

.control
tran 5p 10.5u 0 5n
meas tran ready_at when v(ready)=0.6 rise=1
meas tran supply_avg avg i(vvdd) from=8.5u to=10.5u
meas tran reference_avg avg i(viref) from=8.5u to=10.5u
meas tran swing_max max v(outp) from=8.5u to=10.5u
let transistor_uw = (supply_avg + reference_avg) * vdd * 1e6
let avg_power_uw = transistor_uw + logic_uw
let ready_us = ready_at * 1e6
let outp_peak_mv = swing_max * 1000
echo "ready_us = $&ready_us"
echo "outp_peak_mv = $&outp_peak_mv"
echo "transistor_power_uw = $&transistor_uw"
echo "logic_share_uw = $&logic_uw"
echo "avg_power_uw = $&avg_power_uw"
.endc
.end
