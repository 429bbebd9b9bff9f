powerdown: supply and reference-pin current with power-down asserted and the clock running
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

.csparam vdd={vdd}

vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd 0
xref iref_source 0 bench_iref
viref iref_source iref 0

* one pulse, then 20 us of power-down with the 20 MHz clock left running
vtrigger trigger_source 0 pwl(0 0 1u 0 1.0001u {vdd} 1.01u {vdd} 1.0101u 0)
rtrigger trigger_source trig 50
vpd pd_source 0 pwl(0 0 1.5u 0 1.5002u {vdd})
rpd pd_source pd 50
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclock clock_source clk 50

* code 16 and the enables as the logic leaves them: TX_EN falls with PD
vhigh high 0 pwl(0 0 200n {vdd} 1.5u {vdd} 1.5002u 0)
vcode high_code 0 pwl(0 0 200n {vdd})
xb4 c4 high_code vdd 0 sg13g2_buf_1
xb3 c3 0 vdd 0 sg13g2_buf_1
xb2 c2 0 vdd 0 sg13g2_buf_1
xb1 c1 0 vdd 0 sg13g2_buf_1
xb0 c0 0 vdd 0 sg13g2_buf_1
xbring ring_en 0 vdd 0 sg13g2_buf_1
xbtx tx_en high vdd 0 sg13g2_buf_1
xbin ring_in ring vdd 0 sg13g2_buf_1
cring ring_in 0 20f

* the logic's clock entry: an and gate that PD holds shut, then its clock gate
xpdn pd_n pd vdd 0 sg13g2_inv_1
xopen clk_open clk pd_n vdd 0 sg13g2_and2_1
xgate gclk clk_open pd_n vdd 0 sg13g2_lgcp_1
cgclk gclk 0 20f

xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn vdd 0 pulser
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 trtol=1
.save i(vvdd) i(viref) v(outp) v(outn) v(iref)

.control
tran 5p 21.5u 0 20n
meas tran supply_avg avg i(vvdd) from=21.4u to=21.5u
meas tran reference_avg avg i(viref) from=21.4u to=21.5u
meas tran pin_v find v(iref) at=21.5u
let idd_pd_na = (supply_avg + reference_avg) * 1e9
let supply_na = supply_avg * 1e9
let reference_na = reference_avg * 1e9
echo "supply_na = $&supply_na"
echo "reference_na = $&reference_na"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
