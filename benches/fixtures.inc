* bench fixtures shared by the decks (not part of the macro)

* bond wire and package of one supply pin, with no decoupling outside the macro
.subckt bench_supply SOURCE PIN
lbond SOURCE bond 1n
rbond bond PIN 0.5
.ends bench_supply

* reference current: kit pmos mirror on its own bench supply, so it stops when the pin rises
.subckt bench_iref IREF VSS
vbench vb VSS {vdd}
iref pg VSS {iref}
xpd pg pg vb vb sg13_lv_pmos w=4u l=1u ng=1
xpo IREF pg vb vb sg13_lv_pmos w=4u l=1u ng=1
.ends bench_iref

* 100 ohm differential antenna with the estimated pad capacitance at each output
.subckt bench_antenna OUTP OUTN VSS
rant OUTP OUTN 100
cpadp OUTP VSS 300f
cpadn OUTN VSS 300f
.ends bench_antenna

* switched trim logic in icarus behind its bridges, with the loads of its inputs and supply (estimate);
* the domain's own current is not simulated, so a figure from this fixture holds only logic_power's.
* The cosimulation gates the CLK pin with PD itself, as logic_power's AND gate does, because a
* bridge on that gate's output stopped the time step at the slow corners.
.subckt bench_switched CLK PD CLK_SW RST_SW_N RING CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN
+ READY TRIM_OK VDD_SW VSS
xbin ring_in RING VDD_SW VSS sg13g2_buf_1
cring ring_in VSS 20f
cclock CLK_SW VSS 10f
creset RST_SW_N VSS 100f
csupply VDD_SW VSS 1p
aadc [CLK PD RST_SW_N ring_in] [clk_d pd_d rst_n_d ring_d] bench_switched_in
alogic [clk_d pd_d rst_n_d ring_d] [c4_d c3_d c2_d c1_d c0_d ring_en_d tx_en_d ready_d trim_ok_d]
+ bench_trim_logic
adac [c4_d c3_d c2_d c1_d c0_d ring_en_d tx_en_d ready_d trim_ok_d]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN READY TRIM_OK] bench_switched_out

* one threshold at mid-supply, because a toggle flop fed through the unknown state toggles twice
.model bench_switched_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bench_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"] delay=1p
.model bench_switched_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends bench_switched

* whole trim logic in icarus behind its bridges, logic_power's function included, for the pulser
* deck: with logic_power's kit cells on the clock the transient stopped at the slow corners. The
* macro's blocks see it through kit buffers on every output that they take and on RING. READY and
* TRIM_OK leave the macro, so their bridges drive the pads alone, which keeps eight kit devices
* out of every time point
.subckt bench_logic CLK RST_N PD RING CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN READY TRIM_OK
+ VDD VSS
xbin ring_in RING VDD VSS sg13g2_buf_1
cring ring_in VSS 20f
aadc [CLK RST_N PD ring_in] [clk_d rst_n_d pd_d ring_d] bench_macro_in
alogic [clk_d rst_n_d pd_d ring_d] [c4_d c3_d c2_d c1_d c0_d ring_en_d tx_en_d ready_d trim_ok_d]
+ bench_macro_logic
adac [c4_d c3_d c2_d c1_d c0_d ring_en_d tx_en_d ready_d trim_ok_d]
+ [c4_l c3_l c2_l c1_l c0_l ring_en_l tx_en_l READY TRIM_OK] bench_macro_out
xb4 CODE4 c4_l VDD VSS sg13g2_buf_1
xb3 CODE3 c3_l VDD VSS sg13g2_buf_1
xb2 CODE2 c2_l VDD VSS sg13g2_buf_1
xb1 CODE1 c1_l VDD VSS sg13g2_buf_1
xb0 CODE0 c0_l VDD VSS sg13g2_buf_1
xbring RING_EN ring_en_l VDD VSS sg13g2_buf_1
xbtx TX_EN tx_en_l VDD VSS sg13g2_buf_1
cready READY VSS 20f
ctrim_ok TRIM_OK VSS 20f

* one threshold at mid-supply, because a toggle flop fed through the unknown state toggles twice
.model bench_macro_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bench_macro_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim_macro.vvp"] delay=1p
.model bench_macro_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends bench_logic

* pads of the logic's outputs
.subckt bench_status_pads READY TRIM_OK VSS
cready READY VSS 20f
ctrim_ok TRIM_OK VSS 20f
.ends bench_status_pads

* switched outputs held by kit buffers on the virtual supply, with the loads of bench_switched.
* The code is 6, where the typical search ends with the target of 345 periods (model bench at typ
* on the extracted core, 2026-12-22, 00:09 UTC).
.subckt bench_held_logic CLK PD CLK_SW RST_SW_N RING CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN
+ READY TRIM_OK VDD_SW VSS
xbin ring_in RING VDD_SW VSS sg13g2_buf_1
cring ring_in VSS 20f
cclock CLK_SW VSS 10f
creset RST_SW_N VSS 100f
csupply VDD_SW VSS 1p

* code 6
xb4 CODE4 VSS VDD_SW VSS sg13g2_buf_1
xb3 CODE3 VSS VDD_SW VSS sg13g2_buf_1
xb2 CODE2 VDD_SW VDD_SW VSS sg13g2_buf_1
xb1 CODE1 VDD_SW VDD_SW VSS sg13g2_buf_1
xb0 CODE0 VSS VDD_SW VSS sg13g2_buf_1

* search ended, armed, ring off
xbring RING_EN VSS VDD_SW VSS sg13g2_buf_1
xbtx TX_EN VDD_SW VDD_SW VSS sg13g2_buf_1
xbready READY VDD_SW VDD_SW VSS sg13g2_buf_1
xbok TRIM_OK VDD_SW VDD_SW VSS sg13g2_buf_1
.ends bench_held_logic
