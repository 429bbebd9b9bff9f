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
.csparam t_stop={t_fire+20n}

* supply and reference, each through its pin's 0 V source
vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd 0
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

* switched outputs held at code 5 on the virtual supply
xswitched clk pd clk_sw rst_sw_n ring sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok
+ vdd_sw 0 bench_held_logic

* the macro and its antenna
xp trig pd rst_n clk iref outp outn ready trim_ok vdd 0 vdd_sw clk_sw rst_sw_n ring
+ sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok pulser
xpads ready trim_ok 0 bench_status_pads
xantenna outp outn 0 bench_antenna

* the settings of the pulser deck, which holds lobes within 2 ps
.option reltol=1e-3 trtol=1
.save v(outp) v(outn) v(rst_sw_n)
+ v(xp.code4) v(xp.code3) v(xp.code2) v(xp.code1) v(xp.code0)

.control
tran 5p $&t_stop 0 20n
let code = (16*v(xp.code4) + 8*v(xp.code3) + 4*v(xp.code2) + 2*v(xp.code1) + v(xp.code0)) / vdd
meas tran code_fire find code at=$&t_fire
echo "code = $&code_fire"
set filetype=binary
write doublet.raw v(outp) v(outn)
echo "fire $&t_fire" > schedule.txt
echo "vdd $&vdd" >> schedule.txt
rusage everything
.endc
.end
