delay_line block bench: both lines as in the core, bias from bench_iref
.include benches/fixtures.inc
.option method=gear reltol=1e-4
.param code=16 pwidth=5n selt=12n pdt=1
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdd vdd 0 {vdd}

* bias
xiref iref 0 bench_iref
vcode4 c4i 0 {b4*vdd}
vcode3 c3i 0 {b3*vdd}
vcode2 c2i 0 {b2*vdd}
vcode1 c1i 0 {b1*vdd}
vcode0 c0i 0 {b0*vdd}
vpd pdi 0 pwl(0 0 {pdt} 0 {pdt+100p} {vdd})
xbc4 code4 c4i vdd 0 sg13g2_buf_1
xbc3 code3 c3i vdd 0 sg13g2_buf_1
xbc2 code2 c2i vdd 0 sg13g2_buf_1
xbc1 code1 c1i vdd 0 sg13g2_buf_1
xbc0 code0 c0i vdd 0 sg13g2_buf_1
xbpd pd pdi vdd 0 sg13g2_buf_1
xbias iref code4 code3 code2 code1 code0 pd vbn vbp vdd 0 bias_bank

* trigger through 50 ohm and an inverter pair
vtrig src 0 pulse(0 {vdd} 2n 100p 100p {pwidth} 200n)
rsrc src trg 50
xdrv1 trgb trg vdd 0 sg13g2_inv_1
xdrv2 ain trgb vdd 0 sg13g2_inv_2
vsel seli 0 pwl(0 0 {selt} 0 {selt+100p} {vdd})
xbsel sel seli vdd 0 sg13g2_buf_1

* lines as in the core; line 3 stands for the select load on line 2 and is biased as plain
* inverters, so its starvers do not disturb the shared bias
xline1 ain vdd out1 sel out1 tap1 vbn vbp vdd 0 delay_line
xline2 out1 vdd 0 0 out2 tap2 vbn vbp vdd 0 delay_line
xline3 out2 vdd out2 0 out3 tap3 vdd 0 vdd 0 delay_line

* loads
xgt1 gt1 tap1 vdd vdd 0 sg13g2_nand2_1
ct1 tap1 0 2f
xgt2 gt2 tap2 vdd vdd 0 sg13g2_nand2_1
ct2 tap2 0 2f
xgo1 go1 out1 vdd vdd 0 sg13g2_nand2_1
xring ring out1 vdd 0 sg13g2_buf_1
xgo2 go2 out2 vdd vdd 0 sg13g2_nand2_1
xdummy dummy out2 vdd 0 sg13g2_buf_1
ct3 tap3 0 2f

.save v(vdd) v(tap1) v(out1) v(tap2) v(out2) v(vbn) v(vbp) v(xline1.n1) v(xline1.n2)

.control
foreach code 0 8 16 24 31
  alterparam code = $code
  reset
  tran 5p 26n
  let vh = 0.5*v(vdd)[0]
  meas tran l1r trig v(tap1) val=$&vh rise=1 targ v(out1) val=$&vh rise=1
  meas tran l1f trig v(tap1) val=$&vh fall=1 targ v(out1) val=$&vh fall=1
  meas tran l2r trig v(tap2) val=$&vh rise=1 targ v(out2) val=$&vh rise=1
  meas tran l2f trig v(tap2) val=$&vh fall=1 targ v(out2) val=$&vh fall=1
  meas tran ring trig v(out1) val=$&vh rise=3 targ v(out1) val=$&vh rise=7
  meas tran vbn0 find v(vbn) at=1.9n
  meas tran vbp0 find v(vbp) at=1.9n
  meas tran vbnmax max v(vbn) from=1.9n to=11.9n
  meas tran vbnmin min v(vbn) from=1.9n to=11.9n
  meas tran vbpmax max v(vbp) from=1.9n to=11.9n
  meas tran vbpmin min v(vbp) from=1.9n to=11.9n
  let line1_rise = l1r*1e12
  let line1_fall = l1f*1e12
  let line2_rise = l2r*1e12
  let line2_fall = l2f*1e12
  let ring_period = ring*1e12/4
  let line1_asym = 200*abs(l1r-l1f)/(l1r+l1f)
  let line2_asym = 200*abs(l2r-l2f)/(l2r+l2f)
  let vbn_shift = 100*max(vbnmax-vbn0, vbn0-vbnmin)/vbn0
  let vbp_shift = 100*max(vbpmax-vbp0, vbp0-vbpmin)/(v(vdd)[0]-vbp0)
  echo "delay_line.line1_rise_ps_c$code = $&line1_rise"
  echo "delay_line.line1_fall_ps_c$code = $&line1_fall"
  echo "delay_line.line2_rise_ps_c$code = $&line2_rise"
  echo "delay_line.line2_fall_ps_c$code = $&line2_fall"
  echo "delay_line.line1_asym_pct_c$code = $&line1_asym"
  echo "delay_line.line2_asym_pct_c$code = $&line2_asym"
  let ring_count = 400e-9/(ring/4)
  echo "delay_line.ring_period_ps_c$code = $&ring_period"
  echo "delay_line.ring_count_400ns_c$code = $&ring_count"
  echo "delay_line.vbn_shift_pct_c$code = $&vbn_shift"
  echo "delay_line.vbp_shift_pct_c$code = $&vbp_shift"
end

* power-down hold: input held high, PD high from 12 ns
alterparam code = 16
alterparam pwidth = 2u
alterparam selt = 1
alterparam pdt = 12n
reset
tran 100p 1.1u
meas tran out1min min v(out1) from=100n to=1.1u
meas tran out2min min v(out2) from=100n to=1.1u
meas tran n1max max v(xline1.n1) from=100n to=1.1u
meas tran n2min min v(xline1.n2) from=100n to=1.1u
echo "delay_line.pd_out1_min_v = $&out1min"
echo "delay_line.pd_out2_min_v = $&out2min"
echo "delay_line.pd_n1_max_v = $&n1max"
echo "delay_line.pd_n2_min_v = $&n2min"
.endc
.end
