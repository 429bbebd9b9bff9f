power: average supply and reference power at a 1 MHz pulse rate after a trim search
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
* The search after the reset raises READY 200 cycles later, at about 11.2 us. The triggers then
* come at 1 MHz with CLK still running, and the average spans two whole periods (13 to 15 us).
.param t_pd_off=1u t_rst=1.1u t_first=12.5u
.csparam vdd={vdd}

* supply and reference, each through its pin's 0 V source
vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd 0
xref iref_source 0 bench_iref
viref iref_source iref 0

vtrigger trigger_source 0 pulse(0 {vdd} {t_first} 100p 100p 10n 1u)
rtrigger trigger_source trig 50
vpd pd_source 0 pwl(0 {vdd} {t_pd_off} {vdd} {t_pd_off+200p} 0)
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {t_rst} 0 {t_rst+200p} {vdd})
rrst rst_source rst_n 50
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclock clock_source clk 50

* the switched trim logic in icarus on its virtual supply
xswitched clk pd clk_sw rst_sw_n ring sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok
+ vdd_sw 0 bench_switched

* the macro and its antenna
xp trig pd rst_n clk iref outp outn ready trim_ok vdd 0 vdd_sw clk_sw rst_sw_n ring
+ sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok pulser
xpads ready trim_ok 0 bench_status_pads
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 xtrtol=1
.save i(vvdd) i(viref) v(outp) v(ready) v(xp.code4) v(xp.code3) v(xp.code2) v(xp.code1) v(xp.code0)

.control
tran 5p 15u 0 20n
meas tran supply_avg avg i(vvdd) from=13u to=15u
meas tran reference_avg avg i(viref) from=13u to=15u
meas tran swing_max max v(outp) from=13u to=15u
meas tran ready_level find v(ready) at=13u
let code = (16*v(xp.code4) + 8*v(xp.code3) + 4*v(xp.code2) + 2*v(xp.code1) + v(xp.code0)) / vdd
meas tran code_end find code at=15u
let outp_peak_mv = swing_max * 1000
echo "code = $&code_end"
echo "outp_peak_mv = $&outp_peak_mv"
* no figure unless the search has ended before the average starts
if ready_level > vdd / 2
  let avg_power_uw = (supply_avg + reference_avg) * vdd * 1e6
  echo "avg_power_uw = $&avg_power_uw"
else
  echo "power: READY is low at 13 us, so the search has not ended"
end
.endc
.end
