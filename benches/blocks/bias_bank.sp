bias_bank block bench: starving current against code, supply current, settling, power-down
.include benches/fixtures.inc
.option method=gear reltol=1e-4
.param code=16 codestep=1 pdlevel=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
xiref irefb 0 bench_iref
vpin irefb iref 0

* code bits from kit buffers; code0 to code3 can step 15 -> 16 at 50 ns
vcode4 c4i 0 pwl(0 {b4*vdd} 50n {b4*vdd} 50.1n {(b4+codestep*(1-b4))*vdd})
vcode3 c3i 0 pwl(0 {b3*vdd} 50n {b3*vdd} 50.1n {b3*(1-codestep)*vdd})
vcode2 c2i 0 pwl(0 {b2*vdd} 50n {b2*vdd} 50.1n {b2*(1-codestep)*vdd})
vcode1 c1i 0 pwl(0 {b1*vdd} 50n {b1*vdd} 50.1n {b1*(1-codestep)*vdd})
vcode0 c0i 0 pwl(0 {b0*vdd} 50n {b0*vdd} 50.1n {b0*(1-codestep)*vdd})
vpd pdi 0 {pdlevel*vdd}
xbc4 code4 c4i vdd 0 sg13g2_buf_1
xbc3 code3 c3i vdd 0 sg13g2_buf_1
xbc2 code2 c2i vdd 0 sg13g2_buf_1
xbc1 code1 c1i vdd 0 sg13g2_buf_1
xbc0 code0 c0i vdd 0 sg13g2_buf_1
xbpd pd pdi vdd 0 sg13g2_buf_1

xbias iref code4 code3 code2 code1 code0 pd vbn vbp vdda 0 bias_bank

* replica of the nmos reference with its drain held at VBN reads the current that the starvers mirror
esense sense 0 vbn 0 1
vsense sense senseb 0
xsense senseb vbn 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1

* starving devices of two lines as gate load; at power-down their gate leakage is drawn through
* the clamps and shows in the supply figure
xloadn1 0 vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=16
xloadn2 0 vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=16
xloadp1 vdd vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=32
xloadp2 vdd vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=32

.save v(vbn) v(vbp) v(iref) i(vsense) i(vdda) i(vpin)

.control
* starving current at every code
let isum = vector(32)
let k = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  alterparam codestep = 0
  reset
  tran 1n 40n
  meas tran is avg i(vsense) from=20n to=40n
  meas tran idd avg i(vdda) from=20n to=40n
  meas tran ipin avg i(vpin) from=20n to=40n
  let isum[k] = is
  let itot = (-idd + ipin)*1e6
  let isum_ua = is*1e6
  echo "bias_bank.isum_ua_c$code = $&isum_ua"
  meas tran vpin avg v(iref) from=20n to=40n
  let ipin_ua = ipin*1e6
  if k = 16
    echo "bias_bank.pin_ua_c16 = $&ipin_ua"
  end
  if k = 0
    echo "bias_bank.pin_v_c0 = $&vpin"
  end
  if k = 16
    echo "bias_bank.static_ua_c16 = $&itot"
  end
  if k = 31
    echo "bias_bank.static_ua_c31 = $&itot"
  end
  let k = k + 1
end
let steps = 100*(isum[1,31] - isum[0,30])/isum[0,30]
let max_step = vecmax(steps)
let min_step = vecmin(steps)
let range = isum[31]/isum[0]
echo "bias_bank.max_step_pct = $&max_step"
echo "bias_bank.min_step_pct = $&min_step"
echo "bias_bank.range_ratio = $&range"

* settling after 15 -> 16 at 50 ns
alterparam code = 15
alterparam codestep = 1
reset
tran 0.5n 800n
meas tran vbn0 find v(vbn) at=49n
meas tran vbp0 find v(vbp) at=49n
meas tran vbn100 find v(vbn) at=150n
meas tran vbp100 find v(vbp) at=150n
meas tran vbnf find v(vbn) at=799n
meas tran vbpf find v(vbp) at=799n
let step_vbn = 100*(vbnf-vbn0)/vbnf
let step_vbp = 100*(vbpf-vbp0)/vbpf
let err_vbn = 100*abs(vbn100-vbnf)/vbnf
let err_vbp = 100*abs(vbp100-vbpf)/vbpf
echo "bias_bank.code_step_vbn_pct = $&step_vbn"
echo "bias_bank.code_step_vbp_pct = $&step_vbp"
echo "bias_bank.settle_err_vbn_pct = $&err_vbn"
echo "bias_bank.settle_err_vbp_pct = $&err_vbp"

* power-down
alterparam code = 16
alterparam codestep = 0
alterparam pdlevel = 1
reset
tran 1n 1u
meas tran vbnpd find v(vbn) at=990n
meas tran vbppd find v(vbp) at=990n
meas tran vpinpd find v(iref) at=990n
meas tran ipinpd avg i(vpin) from=900n to=1u
meas tran iddpd avg i(vdda) from=900n to=1u
let ipin_na = ipinpd*1e9
let idd_na = -iddpd*1e9
echo "bias_bank.pd_vbn_v = $&vbnpd"
echo "bias_bank.pd_vbp_v = $&vbppd"
echo "bias_bank.pd_pin_v = $&vpinpd"
echo "bias_bank.pd_pin_na = $&ipin_na"
echo "bias_bank.pd_supply_na = $&idd_na"
.endc
.end
