power: average supply and reference power at a 1 MHz pulse rate, at the code of the typical search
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

* triggers at 1 MHz after the bias has settled
vtrigger trigger_source 0 pulse(0 {vdd} 2u 100p 100p 10n 1u)
rtrigger trigger_source trig 50
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
rpd pd_source pd 50

* The row is judged at typ only, so the code is the one that the pulser bench's search ends at
* there (code 12), held by the kit buffers that the logic drives; with no search in the run the
* logic is not cosimulated.
vhigh high 0 pwl(0 0 200n {vdd})
xb4 c4 0 vdd 0 sg13g2_buf_1
xb3 c3 high vdd 0 sg13g2_buf_1
xb2 c2 high vdd 0 sg13g2_buf_1
xb1 c1 0 vdd 0 sg13g2_buf_1
xb0 c0 0 vdd 0 sg13g2_buf_1
xbring ring_en 0 vdd 0 sg13g2_buf_1
xbtx tx_en high vdd 0 sg13g2_buf_1
xbin ring_in ring vdd 0 sg13g2_buf_1
cring ring_in 0 20f

xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn vdd 0 pulser
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 trtol=1
.save i(vvdd) i(viref) v(outp)

.control
tran 5p 4.5u 0 20n
meas tran supply_avg avg i(vvdd) from=2.5u to=4.5u
meas tran reference_avg avg i(viref) from=2.5u to=4.5u
meas tran swing_max max v(outp) from=2.5u to=4.5u
let transistor_uw = (supply_avg + reference_avg) * vdd * 1e6
let avg_power_uw = transistor_uw + logic_uw
let outp_peak_mv = swing_max * 1000
echo "outp_peak_mv = $&outp_peak_mv"
echo "transistor_power_uw = $&transistor_uw"
echo "logic_share_uw = $&logic_uw"
echo "avg_power_uw = $&avg_power_uw"
.endc
.end
