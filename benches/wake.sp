wake: whole transmitter waking from a long power-down with TRIG held high, its search and one trigger
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
* TRIG rises inside the power-down and falls after the search, so READY rises under a held TRIG
* and neither edge may fire. The search raises READY 200 cycles (10 us) after the wake.
.param t_rst=1u t_held=50u t_wake=100u t_held_end=111u t_fire1=112u
.csparam vdd={vdd}
.csparam t_fire1={t_fire1}

* supply and reference, each through its pin's 0 V source
vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd 0
xref iref_source 0 bench_iref
viref iref_source iref 0

vtrigger trigger_source 0 pwl(0 0
+ {t_held} 0 {t_held+100p} {vdd} {t_held_end} {vdd} {t_held_end+100p} 0
+ {t_fire1} 0 {t_fire1+100p} {vdd} {t_fire1+10n} {vdd} {t_fire1+10.1n} 0)
rtrigger trigger_source trig 50

* power-down from the start, reset released inside it, clock stopped until 1 us before the wake
vpd pd_source 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+200p} 0)
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {t_rst} 0 {t_rst+200p} {vdd})
rrst rst_source rst_n 50
vclock clock_source 0 pulse(0 {vdd} {t_wake-1u+10n} 200p 200p 24.8n 50n)
rclock clock_source clk 50

xlogic clk rst_n pd ring c4 c3 c2 c1 c0 ring_en tx_en ready trim_ok vdd 0 bench_logic

* the macro and its antenna
xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn vdd 0 pulser
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 xtrtol=1
.save v(outp) v(outn) v(xp.xcore.b) v(clk) v(ring_en) v(ready) v(c4) v(c3) v(c2) v(c1) v(c0)

.control
tran 5p 112.05u 0 20n
let ring = v(xp.xcore.b)
let code = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd
set filetype=binary
write wake.raw v(outp) v(outn) ring v(clk) v(ring_en) v(ready) code
echo "fire $&t_fire1" > schedule.txt
echo "vdd $&vdd" >> schedule.txt
rusage everything
.endc
.end
