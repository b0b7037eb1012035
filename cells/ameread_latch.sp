.subckt ameread_latch so len lenb dout vcc vss

* input stage
* a clocked inverter takes so instead of a transmission gate, to avoid sharing the
* held charge with so, which only a 100 na source keeps high when the latch opens
xpi1 inhigh so vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum gate load on so
xpi2 hold lenb inhigh vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xni2 hold len inlow vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xni1 inlow so vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum gate load on so

* storage
xps store hold vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xns store hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum

* feedback
xpf1 backhigh store vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; keeper, minimum
xpf2 hold len backhigh vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; keeper, minimum
xnf2 hold lenb backlow vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; keeper, minimum
xnf1 backlow store vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; keeper, minimum

* output
xpo dout store vcc vcc sg13_lv_pmos w=0.3u l=0.18u ng=1 ; 12 ff load in under 1 ns, long for leakage
xno dout store vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; 12 ff load in under 1 ns

.ends ameread_latch
