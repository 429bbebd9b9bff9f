pulser: whole transmitter waking from a long power-down, an aborted and a whole trim search, and three triggers
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
* TRIG rises inside the 100 us power-down and is held across the wake and the aborted search.
* RST_N rises right after PD falls, and the PD pulse lands in the first count window (102.05 to
* 102.45 us with 13 settling cycles). The whole search after it raises READY 152 cycles later, at
* about 110 us. TRIG falls and rises again during that search and is held across READY, so no
* edge before the armed triggers may fire. The measurement finds the search from RING_EN and READY.
.param t_held=50u t_wake=100u t_rst=100.1u t_abort=102.1u t_abort_end=102.3u
.param t_search_low=104u t_search_trig=107u t_held_end=113.5u
.param t_fire1=114.5u t_fire2=115u t_fire3=115.5u
.csparam vdd={vdd}
.csparam t_fire1={t_fire1}
.csparam t_fire2={t_fire2}
.csparam t_fire3={t_fire3}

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

* trigger: held across the wake, again during the search and across READY, then 0.1, 2 and 0.1 ns edges
vtrigger trigger_source 0 pwl(0 0
+ {t_held} 0 {t_held+100p} {vdd} {t_search_low} {vdd} {t_search_low+100p} 0
+ {t_search_trig} 0 {t_search_trig+100p} {vdd} {t_held_end} {vdd} {t_held_end+100p} 0
+ {t_fire1} 0 {t_fire1+100p} {vdd} {t_fire1+10n} {vdd} {t_fire1+10.1n} 0
+ {t_fire2} 0 {t_fire2+2n} {vdd} {t_fire2+12n} {vdd} {t_fire2+14n} 0
+ {t_fire3} 0 {t_fire3+100p} {vdd} {t_fire3+10n} {vdd} {t_fire3+10.1n} 0)
rtrigger trigger_source trig 50

* power-down with its abort pulse, reset right after PD falls, clock stopped until 1 us before the wake
vpd pd_source 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+200p} 0
+ {t_abort} 0 {t_abort+200p} {vdd} {t_abort_end} {vdd} {t_abort_end+200p} 0)
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {t_rst} 0 {t_rst+200p} {vdd})
rrst rst_source rst_n 50
vclock clock_source 0 pulse(0 {vdd} {t_wake-1u+10n} 200p 200p 24.8n 50n)
rclock clock_source clk 50

* the trim logic in icarus, logic_power's function included
xlogic clk rst_n pd ring c4 c3 c2 c1 c0 ring_en tx_en ready trim_ok macro_vdd macro_vss bench_logic

* the macro and its antenna
xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn macro_vdd macro_vss macro_vddo macro_vsso
+ transmitter
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 xtrtol=1
.save v(outp) v(outn) v(xp.xcore.b) v(clk) v(ring_en) v(ready) v(trim_ok) v(c4) v(c3) v(c2) v(c1) v(c0) v(iref)

.control
tran 5p 115.55u 0 20n
let ring = v(xp.xcore.b)
let code = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd
set filetype=binary
write pulser.raw v(outp) v(outn) ring v(clk) v(ring_en) v(ready) code
echo "fire $&t_fire1 $&t_fire2 $&t_fire3" > schedule.txt
echo "vdd $&vdd" >> schedule.txt
meas tran iref_pin_max max v(iref) from=102.5u to=114.4u
let iref_pin_mv = iref_pin_max * 1000
echo "iref_pin_mv = $&iref_pin_mv"
meas tran trim_ok_end find v(trim_ok) at=115.5u
let trim_ok_level = trim_ok_end / vdd
echo "trim_ok = $&trim_ok_level"
rusage everything
.endc
.end
