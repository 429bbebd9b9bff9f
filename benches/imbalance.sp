imbalance: lobe areas of the pulser at a fixed code, for the mismatch samples
.include benches/fixtures.inc

* the extracted core with every finger as its own device, because m copies share one width and
* length mismatch draw (make layout)
.include $ROOT/build/layout/core_fingers.spice

.param t_fire1=2u t_fire2=3u
.csparam vdd={vdd}
.csparam t_fire1={t_fire1}
.csparam t_fire2={t_fire2}

* supplies: every supply pin through its bond wire from the bench source, each with its 0 V
* source at the bench side, and the reference through its own. The supply and the held code are
* steady from the start, because a 200 ns ramp of either with the bank awake stopped the transient
* on the bond wire's node at typ.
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

vtrigger trigger_source 0 pwl(0 0
+ {t_fire1} 0 {t_fire1+100p} {vdd} {t_fire1+10n} {vdd} {t_fire1+10.1n} 0
+ {t_fire2} 0 {t_fire2+100p} {vdd} {t_fire2+10n} {vdd} {t_fire2+10.1n} 0)
rtrigger trigger_source trig 50
vpd pd_source 0 0
rpd pd_source pd 50

* code 6, where the typical search ends (bench_held_logic), armed and ring off, through the kit
* buffers that the logic drives them with
vhigh high 0 {vdd}
xb4 c4 vss vdd vss sg13g2_buf_1
xb3 c3 vss vdd vss sg13g2_buf_1
xb2 c2 high vdd vss sg13g2_buf_1
xb1 c1 high vdd vss sg13g2_buf_1
xb0 c0 vss vdd vss sg13g2_buf_1
xbring ring_en vss vdd vss sg13g2_buf_1
xbtx tx_en high vdd vss sg13g2_buf_1
xbin ring_in ring vdd vss sg13g2_buf_1
cring ring_in vss 20f

* the transmitter of cells/pulser.sp with core_fingers in place of the core
xtrig trig a_in vdd vss trig_buf
xbias iref c4 c3 c2 c1 c0 pd vbn vbp vdd vss bias_bank
xcore a_in tx_en ring_en vbn vbp pd ring outp outn vdd vss vddo vsso core_fingers
xdecap vdd vss vddo vsso decap
xantenna outp outn 0 bench_antenna

* wire loads (estimate), as in the transmitter
cw_a_in a_in vss 10f
cw_vbn vbn vss 30f
cw_vbp vbp vss 30f

.option reltol=1e-3 trtol=1
.save v(outp) v(outn) v(xcore.p) v(xcore.n)

.control
tran 5p 3.02u 0 20n
set filetype=binary
write imbalance.raw v(outp) v(outn) v(xcore.p) v(xcore.n)
echo "fire $&t_fire1 $&t_fire2" > schedule.txt
echo "vdd $&vdd" >> schedule.txt
.endc
.end
