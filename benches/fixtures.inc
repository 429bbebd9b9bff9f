* bench fixtures shared by the decks (not part of the macro)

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
