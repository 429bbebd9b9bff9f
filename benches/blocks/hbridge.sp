hbridge block bench: one doublet into the antenna, then power-down leakage and floating outputs
.include benches/fixtures.inc
.option reltol=1e-3 trtol=1

* supplies: the block alone is measured through vmeas
vsup vdd 0 {vdd}
vmeas vdd vdd_dut 0
vlogic vdd_logic 0 {vdd}

* input pulses as from the combining gates
.param t0=1n wp=585p gap=40p wn=585p
* the same doublet again at t0+9n, during power-down
.param t1={t0+9n}
vp p_src 0 pwl(0 0 {t0} 0 {t0+40p} {vdd} {t0+wp} {vdd} {t0+wp+40p} 0
+ {t1} 0 {t1+40p} {vdd} {t1+wp} {vdd} {t1+wp+40p} 0)
vn n_src 0 pwl(0 0 {t0+wp+gap} 0 {t0+wp+gap+40p} {vdd} {t0+wp+gap+wn} {vdd} {t0+wp+gap+wn+40p} 0
+ {t1+wp+gap} 0 {t1+wp+gap+40p} {vdd} {t1+wp+gap+wn} {vdd} {t1+wp+gap+wn+40p} 0)
rp p_src p_in 50
rn n_src n_in 50
xp1 p_mid p_in vdd_logic 0 sg13g2_inv_2
xp2 p_drv p_mid vdd_logic 0 sg13g2_inv_2
xn1 n_mid n_in vdd_logic 0 sg13g2_inv_2
xn2 n_drv n_mid vdd_logic 0 sg13g2_inv_2
vip p_drv p 0
vin n_drv n 0

* power-down from 5 ns to 30.5 us through 50 ohm; the floating outputs charge their pads from
* leakage alone, so the current is read only after tens of microseconds
.param tpd=30.5u
vpd pd_src 0 pwl(0 0 5n 0 5.05n {vdd} {tpd} {vdd} {tpd+50p} 0)
rpd pd_src pd 50

* floating test: 2 ua drawn from OUTP for 100 ns near the end of power-down
ifloat outp 0 pwl(0 0 30.1u 0 30.1001u 2u 30.2u 2u 30.2001u 0)

xdut p n pd outp outn vdd_dut 0 0 hbridge
xant outp outn 0 bench_antenna

.control
save v(vdd) v(p) v(n) v(outp) v(outn) i(vmeas) i(vip) i(vin)
+ @n.xdut.xoutpp.nsg13_lv_pmos[ids] @n.xdut.xoutpn.nsg13_lv_nmos[ids]
+ @n.xdut.xoutnp.nsg13_lv_pmos[ids] @n.xdut.xoutnn.nsg13_lv_nmos[ids]

* doublet
tran 1p 5n 0 2p
let vd = v(outp) - v(outn)
meas tran vsupply find v(vdd) at=0.5n
let half = vsupply/2

* input pulse widths
meas tran pin_w trig v(p) val=$&half rise=1 targ v(p) val=$&half fall=1
meas tran nin_w trig v(n) val=$&half rise=1 targ v(n) val=$&half fall=1

* lobe peaks and widths at half their own peak
meas tran pos_pk max vd from=0.5n to=4n
meas tran neg_pk min vd from=0.5n to=4n
let pos_half = pos_pk/2
let neg_half = neg_pk/2
meas tran pos_w trig vd val=$&pos_half rise=1 targ vd val=$&pos_half fall=1
meas tran neg_w trig vd val=$&neg_half fall=1 targ vd val=$&neg_half rise=1

* supply energy per doublet
meas tran q_doublet integ i(vmeas) from=0.5n to=4.5n
let vpp_mv = (pos_pk - neg_pk)*1e3
let pos_ps = pos_w*1e12
let neg_ps = neg_w*1e12
let pos_err_ps = (pos_w - pin_w)*1e12
let neg_err_ps = (neg_w - nin_w)*1e12
let energy_pj = q_doublet*vsupply*1e12

* the antenna against the source resistance of the conducting pair at each lobe peak
let ron_pos = 100*(vsupply/pos_pk - 1)
let ron_neg = 100*(vsupply/abs(neg_pk) - 1)

* shoot-through: the smaller of the two currents in each leg
let ipp = abs(@n.xdut.xoutpp.nsg13_lv_pmos[ids])
let ipn = abs(@n.xdut.xoutpn.nsg13_lv_nmos[ids])
let inp = abs(@n.xdut.xoutnp.nsg13_lv_pmos[ids])
let inn = abs(@n.xdut.xoutnn.nsg13_lv_nmos[ids])
let shoot_p = (ipp + ipn - abs(ipp - ipn))/2
let shoot_n = (inp + inn - abs(inp - inn))/2
meas tran shoot_p_pk max shoot_p from=0.5n to=4.5n
meas tran shoot_n_pk max shoot_n from=0.5n to=4.5n
meas tran load_pk max ipp from=0.5n to=4.5n
let shoot_ua = max(shoot_p_pk, shoot_n_pk)*1e6
let shoot_pct = 100*max(shoot_p_pk, shoot_n_pk)/load_pk

* input capacitance from the charge on the p and n pins over each rising edge
meas tran qp_in integ i(vip) from=0.9n to=1.3n
meas tran qn_in integ i(vin) from=1.55n to=1.95n
let cin_p_ff = qp_in/vsupply*1e15
let cin_n_ff = qn_in/vsupply*1e15

echo "hbridge.vpp_mv = $&vpp_mv"
echo "hbridge.lobe_pos_ps = $&pos_ps"
echo "hbridge.lobe_neg_ps = $&neg_ps"
echo "hbridge.pos_width_error_ps = $&pos_err_ps"
echo "hbridge.neg_width_error_ps = $&neg_err_ps"
echo "hbridge.ron_pos_ohm = $&ron_pos"
echo "hbridge.ron_neg_ohm = $&ron_neg"
echo "hbridge.energy_pj = $&energy_pj"
echo "hbridge.shoot_through_ua = $&shoot_ua"
echo "hbridge.shoot_through_pct = $&shoot_pct"
echo "hbridge.cin_p_ff = $&cin_p_ff"
echo "hbridge.cin_n_ff = $&cin_n_ff"

* power-down: inputs ignored, leakage, outputs float, wake
tran 10p 30.52u 0 5n
let vd = v(outp) - v(outn)
meas tran pd_vd_pk max vd from=9.5n to=13n
meas tran pd_vd_min min vd from=9.5n to=13n
meas tran q_mid integ i(vmeas) from=10u to=12u
meas tran q_leak integ i(vmeas) from=28u to=30u
meas tran i_outp avg @n.xdut.xoutpp.nsg13_lv_pmos[ids] from=28u to=30u
meas tran i_outn avg @n.xdut.xoutnp.nsg13_lv_pmos[ids] from=28u to=30u
meas tran vout_rest find v(outp) at=30u
meas tran vout_float0 find v(outp) at=30.1u
meas tran vout_float1 find v(outp) at=30.2u
meas tran vout_wake find v(outp) at=30.509u
let pd_pulse_mv = max(abs(pd_vd_pk), abs(pd_vd_min))*1e3
let mid_na = q_mid/2e-6*1e9
let leak_na = q_leak/2e-6*1e9
let out_pair_na = (abs(i_outp) + abs(i_outn))*1e9
let rest_mv = vout_rest*1e3
let float_drop_mv = (vout_float0 - vout_float1)*1e3
let wake_mv = vout_wake*1e3

echo "hbridge.pd_pulse_mv = $&pd_pulse_mv"
echo "hbridge.leak_pd_10us_na = $&mid_na"
echo "hbridge.leak_pd_na = $&leak_na"
echo "hbridge.leak_pd_output_pmos_na = $&out_pair_na"
echo "hbridge.pd_rest_mv = $&rest_mv"
echo "hbridge.float_drop_mv = $&float_drop_mv"
echo "hbridge.wake_mv = $&wake_mv"
.endc
.end
