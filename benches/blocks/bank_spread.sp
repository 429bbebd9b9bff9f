bank spread bench: starving currents of the bias bank at one code, for its own mismatch
.include benches/fixtures.inc

* the starver replicas carry no mismatch of their own (mm_ok=0), so that a sample spreads only
* by the bank's devices; the lines' own mismatch is the imbalance bench's

.param code=2
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
xiref irefb 0 bench_iref
vpin irefb iref 0

* code and power-down through 50 ohm
vcode4 c4s 0 {b4*vdd}
vcode3 c3s 0 {b3*vdd}
vcode2 c2s 0 {b2*vdd}
vcode1 c1s 0 {b1*vdd}
vcode0 c0s 0 {b0*vdd}
vpd pds 0 0
rcode4 c4s code4 50
rcode3 c3s code3 50
rcode2 c2s code2 50
rcode1 c1s code1 50
rcode0 c0s code0 50
rpd pds pd 50

xbias iref code4 code3 code2 code1 code0 pd vbn vbp vdd 0 bias_bank

* the four starvers of each kind in both lines, drains at mid-supply
vmid mid 0 {vdd/2}
vsn1 mid dn1 0
vsn2 mid dn2 0
vsn3 mid dn3 0
vsn4 mid dn4 0
vsp1 mid dp1 0
vsp2 mid dp2 0
vsp3 mid dp3 0
vsp4 mid dp4 0
xsn1 dn1 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 mm_ok=0
xsn2 dn2 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 mm_ok=0
xsn3 dn3 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 mm_ok=0
xsn4 dn4 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 mm_ok=0
xsp1 dp1 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16 mm_ok=0
xsp2 dp2 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16 mm_ok=0
xsp3 dp3 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16 mm_ok=0
xsp4 dp4 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16 mm_ok=0

* wiring of both lines and the top level (estimate)
cw_vbn vbn 0 36f
cw_vbp vbp 0 36f

.option reltol=1e-4
.save i(vsn1) i(vsp1) i(vdd) i(vpin)

.control
* the mean over the last 200 ns of 1.6 us, which outlasts the wake, in case the operating point
* failed and the transient had to start the bank
tran 1n 1.6u 0 5n
meas tran isn avg i(vsn1) from=1.4u to=1.6u
meas tran isp avg i(vsp1) from=1.4u to=1.6u
meas tran idd avg i(vdd) from=1.4u to=1.6u
meas tran ipin avg i(vpin) from=1.4u to=1.6u
let in_ua = isn*1e6
let ip_ua = -isp*1e6
let pin_ua = ipin*1e6

* the bank's own draw: the pin and the supply less the pmos starvers
let bank_ua = (ipin - idd + 4*isp)*1e6
echo "in_ua = $&in_ua"
echo "ip_ua = $&ip_ua"
echo "pin_ua = $&pin_ua"
echo "bank_ua = $&bank_ua"

* starving current over pin current, because the bench mirror's own mismatch moves the pin by
* about 1 %, and the harmonic mean of both kinds, which is what the starved ramps follow
let gain_n = isn/ipin
let gain_p = -isp/ipin
let gain_eff = 2/(1/gain_n + 1/gain_p)
echo "gain_n = $&gain_n"
echo "gain_p = $&gain_p"
echo "gain_eff = $&gain_eff"
.endc
.end
