power: average supply and reference power at a 1 MHz pulse rate, switched outputs held at the typical code
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
* The synchronizer releases the switched domain about 1.16 us after the start, and the triggers
* start after the logic's wake wait of 37 clock cycles, so the bias has settled as it would after
* a search. The average spans two whole periods (3 to 5 us), each holding one trigger, with CLK
* still running.
.param t_pd_off=1u t_rst=1.1u t_fire1=3.5u t_start=3u t_stop=5u
.csparam vdd={vdd}
.csparam t_fire1={t_fire1}
.csparam t_fire2={t_fire1+1u}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

* supplies: every supply pin through its bond wire from the bench source, each with its 0 V
* source at the bench side, and the reference through its own
vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd_bench 0
xvdd vdd_bench macro_vdd bench_supply
vvddo supply vddo_bench 0
xvddo vddo_bench macro_vddo bench_supply
vvss vss_bench 0 0
xvss vss_bench macro_vss bench_supply
vvsso vsso_bench 0 0
xvsso vsso_bench macro_vsso bench_supply
xref iref_source 0 bench_iref
viref iref_source iref 0

vtrigger trigger_source 0 pulse(0 {vdd} {t_fire1} 100p 100p 10n 1u)
rtrigger trigger_source trig 50
vpd pd_source 0 pwl(0 {vdd} {t_pd_off} {vdd} {t_pd_off+200p} 0)
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {t_rst} 0 {t_rst+200p} {vdd})
rrst rst_source rst_n 50
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclock clock_source clk 50

* switched outputs held at code 6 on the virtual supply
xswitched clk pd clk_sw rst_sw_n ring sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok
+ vdd_sw macro_vss bench_held_logic

* the macro and its antenna
xp trig pd rst_n clk iref outp outn ready trim_ok macro_vdd macro_vss macro_vddo macro_vsso vdd_sw
+ clk_sw rst_sw_n ring
+ sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok pulser
xpads ready trim_ok 0 bench_status_pads
xantenna outp outn 0 bench_antenna

* the settings of the pulser deck, which holds lobes within 2 ps
.option reltol=1e-3 trtol=1
.save i(vvdd) i(vvddo) i(viref) v(outp) v(outn) v(xp.xtx.vbn) v(xp.xtx.vbp)
+ v(xp.code4) v(xp.code3) v(xp.code2) v(xp.code1) v(xp.code0)

.control
tran 5p $&t_stop 0 20n
meas tran supply_avg avg i(vvdd) from=$&t_start to=$&t_stop
meas tran output_supply_avg avg i(vvddo) from=$&t_start to=$&t_stop
meas tran reference_avg avg i(viref) from=$&t_start to=$&t_stop
let supply_power_uw = supply_avg * vdd * 1e6
let output_power_uw = output_supply_avg * vdd * 1e6
let reference_power_uw = reference_avg * vdd * 1e6
let avg_power_uw = supply_power_uw + output_power_uw + reference_power_uw
echo "supply_power_uw = $&supply_power_uw"
echo "output_power_uw = $&output_power_uw"
echo "reference_power_uw = $&reference_power_uw"
echo "avg_power_uw = $&avg_power_uw"

* VDDO's charge for each of the two triggers in the window
let output_charge_pc = output_supply_avg * (t_stop - t_start) / 2 * 1e12
echo "output_charge_pc = $&output_charge_pc"

let code = (16*v(xp.code4) + 8*v(xp.code3) + 4*v(xp.code2) + 2*v(xp.code1) + v(xp.code0)) / vdd
meas tran code_end find code at=$&t_stop
echo "code = $&code_end"

* bias drift across the window, each read just before a trigger
meas tran vbn_start find v(xp.xtx.vbn) at=$&t_start
meas tran vbn_end find v(xp.xtx.vbn) at=$&t_fire2
meas tran vbp_start find v(xp.xtx.vbp) at=$&t_start
meas tran vbp_end find v(xp.xtx.vbp) at=$&t_fire2
let vbn_drift_mv = (vbn_end - vbn_start) * 1000
let vbp_drift_mv = (vbp_end - vbp_start) * 1000
echo "vbn_drift_mv = $&vbn_drift_mv"
echo "vbp_drift_mv = $&vbp_drift_mv"

set filetype=binary
write power.raw v(outp) v(outn)
echo "fire $&t_fire1 $&t_fire2" > schedule.txt
echo "vdd $&vdd" >> schedule.txt
echo "window $&t_start $&t_stop" >> schedule.txt
rusage everything
.endc
.end
