bias settling after a code step, with the starving devices of two delay lines as load
.include benches/fixtures.inc
.option reltol=1e-4 trtol=1

* the settling band is 0.1 of one code step, about 0.3 % of the current, so reltol is tighter
* than the usual 1e-3 to keep the simulator well inside it

.param start=16 final=8 tstep=100n wake=0
.param s4={floor(start/16)} s3={floor(start/8)-2*floor(start/16)} s2={floor(start/4)-2*floor(start/8)}
.param s1={floor(start/2)-2*floor(start/4)} s0={start-2*floor(start/2)}
.param f4={floor(final/16)} f3={floor(final/8)-2*floor(final/16)} f2={floor(final/4)-2*floor(final/8)}
.param f1={floor(final/2)-2*floor(final/4)} f0={final-2*floor(final/2)}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xiref irefb 0 bench_iref
vpin irefb iref 0

* code bits and pd from 50 ohm sources with 100 ps edges through kit buffers
vcode4 c4s 0 pwl(0 {s4*vdd} {tstep} {s4*vdd} {tstep+100p} {f4*vdd})
vcode3 c3s 0 pwl(0 {s3*vdd} {tstep} {s3*vdd} {tstep+100p} {f3*vdd})
vcode2 c2s 0 pwl(0 {s2*vdd} {tstep} {s2*vdd} {tstep+100p} {f2*vdd})
vcode1 c1s 0 pwl(0 {s1*vdd} {tstep} {s1*vdd} {tstep+100p} {f1*vdd})
vcode0 c0s 0 pwl(0 {s0*vdd} {tstep} {s0*vdd} {tstep+100p} {f0*vdd})
* PD high until the step when a wake is run
vpd pds 0 pwl(0 {wake*vdd} {tstep} {wake*vdd} {tstep+100p} 0)
rcode4 c4s c4i 50
rcode3 c3s c3i 50
rcode2 c2s c2i 50
rcode1 c1s c1i 50
rcode0 c0s c0i 50
rpd pds pdi 50
xbc4 code4 c4i vbench 0 sg13g2_buf_1
xbc3 code3 c3i vbench 0 sg13g2_buf_1
xbc2 code2 c2i vbench 0 sg13g2_buf_1
xbc1 code1 c1i vbench 0 sg13g2_buf_1
xbc0 code0 c0i vbench 0 sg13g2_buf_1
xbpd pd pdi vbench 0 sg13g2_buf_1

xbias iref code4 code3 code2 code1 code0 pd vbn vbp vdd 0 bias_bank

* starving devices of two delay lines; one of each kind has its drain at mid-rail and
* reads the starving current
vmid mid 0 {vdd/2}
vsensen mid drainn 0
vsensep mid drainp 0
xsn1 drainn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8
xsn2 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8
xsn3 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8
xsn4 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8
xsp1 drainp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xsp2 vdd vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xsp3 vdd vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xsp4 vdd vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16

* wiring of both lines and the top level (estimate)
cw_vbn vbn 0 36f
cw_vbp vbp 0 36f

.control
save v(vbn) v(vbp) i(vsensen) i(vsensep)

* the steps are taken at two low codes: 16 to 8, 7 to 8 and 8 to 16, then 8 to 4, 3 to 4 and
* 4 to 8, the least bank current that the search holds while it counts
foreach low 8 4
  set lowup = 9
  set high = 16
  set highup = 17
  set below = 7
  if $low = 4
    set lowup = 5
    set high = 8
    set highup = 9
    set below = 3
  end

  * settled current at the low code, the high code and the code above each sets the band
  let currentn = vector(4)
  let currentp = vector(4)
  let k = 0
  foreach code $low $lowup $high $highup
    alterparam start = $code
    alterparam final = $code
    reset
    tran 1n 400n 0 1n
    meas tran isn avg i(vsensen) from=300n to=400n
    meas tran isp avg i(vsensep) from=300n to=400n
    let currentn[k] = isn
    let currentp[k] = isp
    let k = k + 1
  end
  let step_pct = 100*abs(currentn[1] - currentn[0])/abs(currentn[0])
  echo "settle.code_step_pct_c$low = $&step_pct"

  * each step runs until the current has long settled; the time is taken from the code edge
  * to the last crossing of the band
  foreach first $high $below $low
    alterparam start = $first
    alterparam final = $low
    set settled = 0
    set above = 1
    if $low = 8
      set run = from16to8
      if $first = 7
        set run = from7to8
      end
      if $first = 8
        set run = from8to16
      end
    else
      set run = from8to4
      if $first = 3
        set run = from3to4
      end
      if $first = 4
        set run = from4to8
      end
    end
    if $first = $low
      alterparam final = $high
      set settled = 2
      set above = 3
    end
    reset
    tran 1n 3.1u 0 1n
    let bandn = 0.1*abs(currentn[$above] - currentn[$settled])
    let bandp = 0.1*abs(currentp[$above] - currentp[$settled])
    let errn = abs(i(vsensen) - currentn[$settled])/bandn
    let errp = abs(i(vsensep) - currentp[$settled])/bandp
    meas tran tn when errn=1 cross=last
    meas tran tp when errp=1 cross=last
    meas tran endn max errn from=2.9u to=3.1u
    meas tran endp max errp from=2.9u to=3.1u
    let settle_ns = (max(tn, tp) - 100e-9)*1e9
    let settle_cycles = settle_ns/50
    let end_error = max(endn, endp)
    echo "settle.time_ns_$run = $&settle_ns"
    echo "settle.clk_cycles_$run = $&settle_cycles"
    echo "settle.end_error_bands_$run = $&end_error"
  end

  * wake: PD falls with the code held at the low code, and the time runs from the PD edge
  alterparam start = $low
  alterparam final = $low
  alterparam wake = 1
  reset
  tran 1n 3.1u 0 1n
  let bandn = 0.1*abs(currentn[1] - currentn[0])
  let bandp = 0.1*abs(currentp[1] - currentp[0])
  let errn = abs(i(vsensen) - currentn[0])/bandn
  let errp = abs(i(vsensep) - currentp[0])/bandp
  meas tran tn when errn=1 cross=last
  meas tran tp when errp=1 cross=last
  meas tran endn max errn from=2.9u to=3.1u
  meas tran endp max errp from=2.9u to=3.1u
  let wake_ns = (max(tn, tp) - 100e-9)*1e9
  let wake_cycles = wake_ns/50
  let end_error = max(endn, endp)
  echo "settle.wake_ns_c$low = $&wake_ns"
  echo "settle.wake_cycles_c$low = $&wake_cycles"
  echo "settle.wake_end_error_bands_c$low = $&end_error"
  alterparam wake = 0
end
.endc
.end
