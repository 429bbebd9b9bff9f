model bench: one doublet and a ring count of the pulser at each fixed code
.param code=16 t_fire=2n t_release=6n t_disarm=9n t_ring=10n
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.csparam t_fire={t_fire}
.csparam t_ring={t_ring}

* the bias starts from its operating point, so no settling wait is needed before the trigger
* supplies: every supply pin through its bond wire from the bench source, each with its 0 V
* source at the bench side, and the reference through its own
vsupply supply 0 {vdd}
vvdd supply vdd_bench 0
xvdd vdd_bench vdd bench_supply
vvddo supply vddo_bench 0
xvddo vddo_bench vddo bench_supply
vvss vss_bench 0 0
xvss vss_bench vss bench_supply
vvsso vsso_bench 0 0
xvsso vsso_bench vsso bench_supply
xref iref_source 0 bench_iref
viref iref_source iref 0

vtrigger trigger_source 0 pwl(0 0 {t_fire} 0 {t_fire+100p} {vdd} {t_release} {vdd} {t_release+100p} 0)
rtrigger trigger_source trig 50
vpd pd_source 0 0
rpd pd_source pd 50

* code, TX_EN and RING_EN through the kit buffers that the logic drives them with; TX_EN drops
* before the ring starts, as in the search, so line 2 idles while the ring runs
vcode4 c4_source 0 {b4*vdd}
vcode3 c3_source 0 {b3*vdd}
vcode2 c2_source 0 {b2*vdd}
vcode1 c1_source 0 {b1*vdd}
vcode0 c0_source 0 {b0*vdd}
vtx tx_source 0 pwl(0 {vdd} {t_disarm} {vdd} {t_disarm+100p} 0)
vring ring_source 0 pwl(0 0 {t_ring} 0 {t_ring+100p} {vdd})
xb4 c4 c4_source vdd vss sg13g2_buf_1
xb3 c3 c3_source vdd vss sg13g2_buf_1
xb2 c2 c2_source vdd vss sg13g2_buf_1
xb1 c1 c1_source vdd vss sg13g2_buf_1
xb0 c0 c0_source vdd vss sg13g2_buf_1
xbtx tx_en tx_source vdd vss sg13g2_buf_1
xbring ring_en ring_source vdd vss sg13g2_buf_1
xbin ring_in ring vdd vss sg13g2_buf_1
cring ring_in vss 20f

xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn vdd vss vddo vsso PULSER
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 trtol=1
.save v(outp) v(outn) v(ring) i(vvdd) i(vvddo) i(viref)

.control
set filetype=binary
foreach code CODES
  alterparam code = $code
  reset
  tran 1p 30n 0 20n
  write pulser_c$code v(outp) v(outn) v(ring) i(vvdd) i(vvddo) i(viref)
end
echo "fire $&t_fire" > schedule.txt
echo "ring $&t_ring" >> schedule.txt
.endc
.end
