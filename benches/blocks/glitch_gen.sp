glitch generator lobes, gap and enable
.option method=gear reltol=1e-4

.param offset_line=585p
.param offset_select=40p
.param edge=50p

vdd vdd 0 {vdd}

* edge trains at the line offsets: a rising train with TX_EN low, then a rising and a
* falling train with TX_EN high
.param t1=1n
.param t2=8n
.param t3=11n
va sa 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+3n} {vdd} {t1+3n+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vb sb 0 pwl(0 0 {t1+offset_line} 0 {t1+offset_line+edge} {vdd} {t1+offset_line+3n} {vdd} {t1+offset_line+3n+edge} 0
+ {t2+offset_line} 0 {t2+offset_line+edge} {vdd} {t3+offset_line} {vdd} {t3+offset_line+edge} 0)
vb2 sb2 0 pwl(0 0 {t1+offset_line+offset_select} 0 {t1+offset_line+offset_select+edge} {vdd}
+ {t1+offset_line+offset_select+3n} {vdd} {t1+offset_line+offset_select+3n+edge} 0
+ {t2+offset_line+offset_select} 0 {t2+offset_line+offset_select+edge} {vdd}
+ {t3+offset_line+offset_select} {vdd} {t3+offset_line+offset_select+edge} 0)
vc sc 0 pwl(0 0 {t1+2*offset_line+offset_select} 0 {t1+2*offset_line+offset_select+edge} {vdd}
+ {t1+2*offset_line+offset_select+3n} {vdd} {t1+2*offset_line+offset_select+3n+edge} 0
+ {t2+2*offset_line+offset_select} 0 {t2+2*offset_line+offset_select+edge} {vdd}
+ {t3+2*offset_line+offset_select} {vdd} {t3+2*offset_line+offset_select+edge} 0)
vtx stx 0 pwl(0 0 6n 0 {6n+edge} {vdd})

xia ia sa vdd 0 sg13g2_inv_1
xda a ia vdd 0 sg13g2_inv_4
xib ib sb vdd 0 sg13g2_inv_1
xdb b ib vdd 0 sg13g2_inv_4
xib2 ib2 sb2 vdd 0 sg13g2_inv_1
xdb2 b2 ib2 vdd 0 sg13g2_inv_4
xic ic sc vdd 0 sg13g2_inv_1
xdc c ic vdd 0 sg13g2_inv_4
xtx txen stx vdd 0 sg13g2_buf_1

xdut a b b2 c txen 0 p n vdd 0 glitch_gen

* RING buffer on B and its dummy on C, as in the macro
xrb b ring vdd 0 ring_buf
xrc c ring_dummy vdd 0 ring_buf
xlr ring_out ring vdd 0 sg13g2_buf_1
cring ring 0 20f

* predriver inputs and route
cp p 0 18f
cn n 0 18f

.control
save v(vdd) v(a) v(b) v(b2) v(c) v(p) v(n) v(ring)
tran 1p 14n 0 2p
let supply = v(vdd)[0]
let half = 0.5*supply
let lo = 0.1*supply
let hi = 0.9*supply

* lobes with TX_EN high
meas tran ta when v(a)=half rise=2
meas tran tb when v(b)=half rise=2
meas tran tb2 when v(b2)=half rise=2
meas tran tc when v(c)=half rise=2
meas tran pr when v(p)=half rise=1
meas tran pf when v(p)=half fall=1
meas tran nr when v(n)=half rise=1
meas tran nf when v(n)=half fall=1
let width_pos_ps = (pf-pr)*1e12
let width_neg_ps = (nf-nr)*1e12
let gap_ps = (nr-pf)*1e12
let gap_error_ps = (nr-pf-(tb2-tb))*1e12
let error_pos_ps = (pf-pr-(tb-ta))*1e12
let error_neg_ps = (nf-nr-(tc-tb2))*1e12
let width_match_ps = width_neg_ps - width_pos_ps
let offset_match_ps = (tc-tb2-(tb-ta))*1e12
let delay_start_ps = (pr-ta)*1e12
let delay_end_ps = (pf-tb)*1e12
echo "glitch_gen.width_pos_ps = $&width_pos_ps"
echo "glitch_gen.width_neg_ps = $&width_neg_ps"
echo "glitch_gen.gap_ps = $&gap_ps"
echo "glitch_gen.gap_error_ps = $&gap_error_ps"
echo "glitch_gen.error_pos_ps = $&error_pos_ps"
echo "glitch_gen.error_neg_ps = $&error_neg_ps"
echo "glitch_gen.width_match_ps = $&width_match_ps"
echo "glitch_gen.offset_match_ps = $&offset_match_ps"
echo "glitch_gen.delay_start_ps = $&delay_start_ps"
echo "glitch_gen.delay_end_ps = $&delay_end_ps"

* overlap at half swing, and the peak of the lower of P and N
let overlap_ps = (abs(gap_ps)-gap_ps)/2
echo "glitch_gen.overlap_ps = $&overlap_ps"
let low_of_two = v(p) - (v(p)-v(n))*pos(v(p)-v(n))
meas tran overlap_peak max low_of_two from=7n to=14n
let overlap_mv = overlap_peak*1e3
echo "glitch_gen.overlap_mv = $&overlap_mv"

meas tran per trig v(p) val=lo rise=1 targ v(p) val=hi rise=1
meas tran pef trig v(p) val=hi fall=1 targ v(p) val=lo fall=1
meas tran ner trig v(n) val=lo rise=1 targ v(n) val=hi rise=1
meas tran nef trig v(n) val=hi fall=1 targ v(n) val=lo fall=1
let edge_pos_rise_ps = per*1e12
let edge_pos_fall_ps = pef*1e12
let edge_neg_rise_ps = ner*1e12
let edge_neg_fall_ps = nef*1e12
echo "glitch_gen.edge_pos_rise_ps = $&edge_pos_rise_ps"
echo "glitch_gen.edge_pos_fall_ps = $&edge_pos_fall_ps"
echo "glitch_gen.edge_neg_rise_ps = $&edge_neg_rise_ps"
echo "glitch_gen.edge_neg_fall_ps = $&edge_neg_fall_ps"

* no lobe with TX_EN low, none on the falling train
meas tran p_disabled max v(p) from=0.5n to=5.8n
meas tran n_disabled max v(n) from=0.5n to=5.8n
meas tran p_falling max v(p) from=10.8n to=14n
meas tran n_falling max v(n) from=10.8n to=14n
let disabled_pos_mv = p_disabled*1e3
let disabled_neg_mv = n_disabled*1e3
let falling_pos_mv = p_falling*1e3
let falling_neg_mv = n_falling*1e3
echo "glitch_gen.disabled_pos_mv = $&disabled_pos_mv"
echo "glitch_gen.disabled_neg_mv = $&disabled_neg_mv"
echo "glitch_gen.falling_pos_mv = $&falling_pos_mv"
echo "glitch_gen.falling_neg_mv = $&falling_neg_mv"

* RING buffer
meas tran ring_delay trig v(b) val=half rise=2 targ v(ring) val=half rise=2
meas tran ring_edge trig v(ring) val=lo rise=2 targ v(ring) val=hi rise=2
let ring_delay_ps = ring_delay*1e12
let ring_edge_ps = ring_edge*1e12
echo "glitch_gen.ring_delay_ps = $&ring_delay_ps"
echo "glitch_gen.ring_edge_ps = $&ring_edge_ps"
.endc
.end
