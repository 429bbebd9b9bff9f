doublet: one trigger answered by the macro, switched outputs held at the typical code
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
* CLK runs four cycles around the reset, enough for the synchronizer to release the switched
* domain, and then stops. The trigger comes after the logic's wake wait of 37 cycles, as in the
* power deck, so the bias has settled.
.param t_pd_off=1u t_rst=1.1u t_fire=3.5u
.csparam vdd={vdd}
.csparam t_fire={t_fire}
.csparam t_settled={t_fire-20n}
.csparam t_quiet={t_fire+100n}
.csparam t_stop={t_fire+120n}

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

vtrigger trigger_source 0 pwl(0 0 {t_fire} 0 {t_fire+100p} {vdd} {t_fire+10n} {vdd} {t_fire+10.1n} 0)
rtrigger trigger_source trig 50
vpd pd_source 0 pwl(0 {vdd} {t_pd_off} {vdd} {t_pd_off+200p} 0)
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {t_rst} 0 {t_rst+200p} {vdd})
rrst rst_source rst_n 50
vclock clock_source 0 pwl(0 0
+ 1.11u 0 1.1102u {vdd} 1.135u {vdd} 1.1352u 0
+ 1.16u 0 1.1602u {vdd} 1.185u {vdd} 1.1852u 0
+ 1.21u 0 1.2102u {vdd} 1.235u {vdd} 1.2352u 0
+ 1.26u 0 1.2602u {vdd} 1.285u {vdd} 1.2852u 0)
rclock clock_source clk 50

* switched outputs held at code 6 on the virtual supply
xswitched clk pd clk_sw rst_sw_n ring sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok
+ vdd_sw macro_vss bench_held_logic

* the macro and its antenna
xp trig pd rst_n clk iref outp outn ready trim_ok macro_vdd macro_vss macro_vddo macro_vsso vdd_sw clk_sw rst_sw_n ring
+ sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok pulser
xpads ready trim_ok 0 bench_status_pads
xantenna outp outn 0 bench_antenna

* time points every 25 ps where the ringing is read, because the step grows once the rails are
* quiet and would pass over what is left of it
vgrid grid 0 pulse(0 1 {t_fire+100n} 25p 25p 0 50p)

* the settings of the pulser deck, which holds lobes within 2 ps
.option reltol=1e-3 trtol=1
.save v(outp) v(outn) v(rst_sw_n) v(macro_vdd) v(macro_vss) v(macro_vddo) v(macro_vsso)
+ v(xp.code4) v(xp.code3) v(xp.code2) v(xp.code1) v(xp.code0)

.control
tran 5p $&t_stop 0 20n
let code = (16*v(xp.code4) + 8*v(xp.code3) + 4*v(xp.code2) + 2*v(xp.code1) + v(xp.code0)) / vdd
meas tran code_fire find code at=$&t_fire
echo "code = $&code_fire"

* supply ringing: the macro's rails against their level before the trigger, from 100 ns after it
let rail = v(macro_vdd) - v(macro_vss)
let rail_out = v(macro_vddo) - v(macro_vsso)
meas tran rail_settled avg rail from=$&t_settled to=$&t_fire
meas tran rail_out_settled avg rail_out from=$&t_settled to=$&t_fire
meas tran rail_low min rail from=$&t_fire to=$&t_quiet
meas tran rail_out_low min rail_out from=$&t_fire to=$&t_quiet
meas tran rail_late_max max rail from=$&t_quiet to=$&t_stop
meas tran rail_late_min min rail from=$&t_quiet to=$&t_stop
meas tran rail_out_late_max max rail_out from=$&t_quiet to=$&t_stop
meas tran rail_out_late_min min rail_out from=$&t_quiet to=$&t_stop
let droop_vdd_mv = (rail_settled - rail_low) * 1000
let droop_vddo_mv = (rail_out_settled - rail_out_low) * 1000
let rail_above = rail_late_max - rail_settled
let rail_below = rail_settled - rail_late_min
let ring_vdd_mv = (rail_above + rail_below + abs(rail_above - rail_below)) * 500
let rail_out_above = rail_out_late_max - rail_out_settled
let rail_out_below = rail_out_settled - rail_out_late_min
let ring_vddo_mv = (rail_out_above + rail_out_below + abs(rail_out_above - rail_out_below)) * 500
echo "droop_vdd_mv = $&droop_vdd_mv"
echo "droop_vddo_mv = $&droop_vddo_mv"
echo "ring_vdd_mv = $&ring_vdd_mv"
echo "ring_vddo_mv = $&ring_vddo_mv"
set filetype=binary
write doublet.raw v(outp) v(outn)
echo "fire $&t_fire" > schedule.txt
echo "vdd $&vdd" >> schedule.txt
rusage everything
.endc
.end
