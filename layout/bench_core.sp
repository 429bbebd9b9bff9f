core alone: lobe areas and widths of one doublet at a fixed bias, into the antenna and pads
.include benches/fixtures.inc

* supplies: every supply pin through its bond wire from the bench source, each with its 0 V
* source at the bench side; the core alone holds no decoupling of its own
vsupply supply 0 {vdd}
vvdd supply vdd_bench 0
xvdd vdd_bench vdd bench_supply
vvddo supply vddo_bench 0
xvddo vddo_bench vddo bench_supply
vvss vss_bench 0 0
xvss vss_bench vss bench_supply
vvsso vsso_bench 0 0
xvsso vsso_bench vsso bench_supply

* fixed bias: the reference current through the bias bank's own diode pair, with its decoupling
xref vbn 0 bench_iref
xnref vbn vbn vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1
xncopy vbp vbn vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1
xpref vbp vbp vdd vdd sg13_lv_pmos w=0.4u l=0.5u ng=1
xdcn1 vdd vbn vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xdcn2 vdd vbn vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xdcp1 vss vbp vss vss sg13_lv_nmos w=5u l=5u ng=1
xdcp2 vss vbp vss vss sg13_lv_nmos w=5u l=5u ng=1

* controls and trigger through 50 ohm; the trigger is squared by two kit inverters as by trig_buf,
* and comes late enough for the bridge's cut rails to refill after the wake
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpd pd_source pd 50
vtx tx_source 0 pwl(0 0 2n 0 2.1n {vdd})
rtx tx_source tx_en 50
vring ring_source 0 0
rring ring_source ring_en 50
vtrig trig_source 0 pwl(0 0 30n 0 30.1n {vdd})
rtrig trig_source trig 50
xinv1 trig_n trig vdd vss sg13g2_inv_1
xinv2 a_in trig_n vdd vss sg13g2_inv_2

xcore a_in tx_en ring_en vbn vbp pd ring outp outn vdd vss vddo vsso core
xring_load ring_in ring vdd vss sg13g2_buf_1
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 trtol=1
.save v(outp) v(outn)

.control
tran 1p 40n 0 5p
let vd = v(outp) - v(outn)
meas tran peak_pos max vd from=30n to=40n
meas tran peak_neg min vd from=30n to=40n
let half_pos = peak_pos / 2
let half_neg = peak_neg / 2
meas tran lobe_pos trig vd val=$&half_pos rise=1 targ vd val=$&half_pos fall=1
meas tran lobe_neg trig vd val=$&half_neg fall=1 targ vd val=$&half_neg rise=1
let above = (vd + abs(vd)) / 2
let below = (abs(vd) - vd) / 2
meas tran area_pos integ above from=30n to=40n
meas tran area_neg integ below from=30n to=40n
let area_imbalance_pct = 100 * abs(area_pos - area_neg) / (area_pos + area_neg)
let lobe_pos_ps = lobe_pos * 1e12
let lobe_neg_ps = lobe_neg * 1e12
let lobe_diff_ps = abs(lobe_pos_ps - lobe_neg_ps)
let vpp_mv = (peak_pos - peak_neg) * 1e3
print area_imbalance_pct lobe_pos_ps lobe_neg_ps lobe_diff_ps vpp_mv
.endc
.end
