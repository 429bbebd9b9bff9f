imbalance: lobe areas of the pulser at a fixed code, for the mismatch samples
.include cells/core.sp
.include cells/pulser.sp
.include benches/fixtures.inc

.param t_fire1=2u t_fire2=3u
.csparam vdd={vdd}
.csparam t_fire1={t_fire1}
.csparam t_fire2={t_fire2}

vsupply supply 0 pwl(0 0 200n {vdd})
vvdd supply vdd 0
xref iref_source 0 bench_iref
viref iref_source iref 0

vtrigger trigger_source 0 pwl(0 0
+ {t_fire1} 0 {t_fire1+100p} {vdd} {t_fire1+10n} {vdd} {t_fire1+10.1n} 0
+ {t_fire2} 0 {t_fire2+100p} {vdd} {t_fire2+10n} {vdd} {t_fire2+10.1n} 0)
rtrigger trigger_source trig 50
vpd pd_source 0 0
rpd pd_source pd 50

* code 16, armed, ring off, through the kit buffers that the logic drives them with
vhigh high 0 pwl(0 0 200n {vdd})
xb4 c4 high vdd 0 sg13g2_buf_1
xb3 c3 0 vdd 0 sg13g2_buf_1
xb2 c2 0 vdd 0 sg13g2_buf_1
xb1 c1 0 vdd 0 sg13g2_buf_1
xb0 c0 0 vdd 0 sg13g2_buf_1
xbring ring_en 0 vdd 0 sg13g2_buf_1
xbtx tx_en high vdd 0 sg13g2_buf_1
xbin ring_in ring vdd 0 sg13g2_buf_1
cring ring_in 0 20f

xp trig pd iref c4 c3 c2 c1 c0 ring_en tx_en ring outp outn vdd 0 transmitter
xantenna outp outn 0 bench_antenna

.option reltol=1e-3 trtol=1
.save v(outp) v(outn)

.control
tran 5p 3.02u 0 20n
set filetype=binary
write imbalance.raw v(outp) v(outn)
echo "fire $&t_fire1 $&t_fire2" > schedule.txt
.endc
.end
