powerdown: supply and reference-pin current in power-down, with the trim logic as transistors and CLK running
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

* schedule
* The switched domain powers up with VDD, in reset with CLK stopped, and PD rises at 0.5 us, so
* no search and no pulse run. A domain left unpowered through the supply ramp has floating
* nodes, and the transient stopped on them. CLK starts 0.5 us before the average, which spans two whole clock
* periods after 21 us of PD.
* Nothing behind the AND gate of logic_power sees CLK while PD is high, and every clock edge
* restarts the time step on the whole logic netlist, so CLK does not run through the rest.
.csparam vdd={vdd}

* supplies: every supply pin through its bond wire from the bench source, each with its 0 V
* source at the bench side; VDD and VDDO both draw through vvdd, so its current is their sum
vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply supply_pins 0
vvdd_pin supply_pins vdd_bench 0
xvdd vdd_bench macro_vdd bench_supply
vvddo supply_pins vddo_bench 0
xvddo vddo_bench macro_vddo bench_supply
vvss vss_bench 0 0
xvss vss_bench macro_vss bench_supply
vvsso vsso_bench 0 0
xvsso vsso_bench macro_vsso bench_supply
xref iref_source 0 bench_iref
viref iref_source iref 0

vtrigger trigger_source 0 0
rtrigger trigger_source trig 50
vpd pd_source 0 pwl(0 0 0.5u 0 0.5002u {vdd})
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 0.4u 0 0.4002u {vdd})
rrst rst_source rst_n 50
vclock clock_source 0 pulse(0 {vdd} 21.51u 200p 200p 24.8n 50n)
rclock clock_source clk 50

* the switched trim logic: the flow's netlist in kit-cell transistors on the virtual supply
xswitched clk_sw rst_sw_n ring sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok
+ vdd_sw macro_vss trim_ctrl

xp trig pd rst_n clk iref outp outn ready trim_ok macro_vdd macro_vss macro_vddo macro_vsso vdd_sw
+ clk_sw rst_sw_n ring
+ sw_c4 sw_c3 sw_c2 sw_c1 sw_c0 sw_ring_en sw_tx_en sw_ready sw_trim_ok pulser
xpads ready trim_ok 0 bench_status_pads
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 trtol=1
.save i(vvdd) i(viref) v(outp) v(outn) v(iref) v(vdd_sw)

.control
tran 5p 22u 0 20n
meas tran supply_avg avg i(vvdd) from=21.9u to=22u
meas tran reference_avg avg i(viref) from=21.9u to=22u
meas tran pin_v find v(iref) at=22u
meas tran switched_v find v(vdd_sw) at=22u
let idd_pd_na = (supply_avg + reference_avg) * 1e9
let supply_na = supply_avg * 1e9
let reference_na = reference_avg * 1e9
let switched_supply_mv = switched_v * 1000
echo "switched_supply_mv = $&switched_supply_mv"
echo "supply_na = $&supply_na"
echo "reference_na = $&reference_na"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
