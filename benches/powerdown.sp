powerdown: supply and reference-pin current in power-down, with the trim logic as transistors and CLK running
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
* PD is high from the start, so the switched domain, the glitch generator and the bridge never
* wake. Their cut rails hold up to 6 pF and settle over milliseconds, so they and the floating
* outputs start at the values of a dc solve (.ic below). The current is averaged over two whole
* clock periods at 22 us and again at 72 us. CLK runs for eight periods ahead of each average
* and not in between, because every clock edge restarts the time step on the whole logic
* netlist, and nothing behind the AND gate of logic_power sees CLK while PD is high.
.csparam vdd={vdd}

* supplies: every supply pin through its bond wire from the bench source, each with its 0 V
* source at the bench side. The supply starts at VDD, because a ramp from 0 V forward biases the
* output pmos drains and undoes the outputs' initial values below.
vsupply supply 0 {vdd}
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

vtrigger trigger_source 0 0
rtrigger trigger_source trig 50
vpd pd_source 0 {vdd}
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 0.4u 0 0.4002u {vdd})
rrst rst_source rst_n 50
vclock clock_early 0 pulse(0 {vdd} 21.51u 200p 200p 24.8n 50n 10)
vclock_late clock_source clock_early pulse(0 {vdd} 71.51u 200p 200p 24.8n 50n 10)
rclock clock_source clk 50

* the switched trim logic: the flow's netlist in kit-cell transistors on the virtual supply
xswitched clk_sw rst_sw_n ring sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok
+ vdd_sw macro_vss trim_ctrl

xp trig pd rst_n clk iref outp outn ready trim_ok macro_vdd macro_vss macro_vddo macro_vsso vdd_sw
+ clk_sw rst_sw_n ring
+ sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok pulser
xpads ready trim_ok 0 bench_status_pads
xantenna outp outn 0 bench_antenna

* settled values from a dc solve of this deck with the supply, PD and RST_N held steady, on the
* extracted core at fast_hot (1.32 V) and slow_hot (1.08 V)
.param fast={vdd > 1.2}
.ic v(xp.xtx.xcore.xbridge_vddp)={fast ? 0.5108 : 0.5467} v(xp.xtx.xcore.xbridge_vssp)={fast ? 0.6191 : 0.5952}
+ v(xp.xtx.xcore.xglitch_vddg)={fast ? 0.4350 : 0.5300}
+ v(vdd_sw)={fast ? 0.0036 : 0.0033} v(outp)={fast ? 1.295 : 1.047} v(outn)={fast ? 1.295 : 1.047}

.option reltol=1e-3 trtol=1
.save i(vvdd) i(vvddo) i(viref) v(outp) v(outn) v(iref) v(vdd_sw)

.control
tran 5p 72u 0 20n
meas tran supply_first avg i(vvdd) from=21.9u to=22u
meas tran output_first avg i(vvddo) from=21.9u to=22u
meas tran reference_first avg i(viref) from=21.9u to=22u
meas tran supply_avg avg i(vvdd) from=71.9u to=72u
meas tran output_avg avg i(vvddo) from=71.9u to=72u
meas tran reference_avg avg i(viref) from=71.9u to=72u
meas tran pin_v find v(iref) at=72u
meas tran switched_v find v(vdd_sw) at=72u
let idd_pd_first_na = (supply_first + output_first + reference_first) * 1e9
let idd_pd_na = (supply_avg + output_avg + reference_avg) * 1e9
let idd_pd_change_pct = abs(idd_pd_na - idd_pd_first_na) / idd_pd_na * 100
let supply_na = supply_avg * 1e9
let output_supply_na = output_avg * 1e9
let reference_na = reference_avg * 1e9
let switched_supply_mv = switched_v * 1000
echo "switched_supply_mv = $&switched_supply_mv"
echo "supply_na = $&supply_na"
echo "output_supply_na = $&output_supply_na"
echo "reference_na = $&reference_na"
echo "idd_pd_first_na = $&idd_pd_first_na"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_pd_change_pct = $&idd_pd_change_pct"
.endc
.end
