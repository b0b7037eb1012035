.subckt ameread_latch so len lenb dout vcc vss

* input stage
* so falls at about 30 mV/ns in low-power mode. The pull-down of the first
* inverter sits on a diode, so it stops conducting about a threshold higher
* and the stage switches near vcc - |vtp| with little current through it.
* Only gates load so, so the held charge never meets it.
xpi x so vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum gate load on so
xni x so lift vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum gate load on so
xnd lift lift vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; wide, so the lift stays near one threshold
xpy y x vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; restores full levels
xny y x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; restores full levels

* pass gate, open while len is high
xnt hold len y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xpt hold lenb y vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum

* storage and feedback pass gate, closed while len is low
xps store hold vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xns store hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xpb back store vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xnb back store vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xnk hold lenb back vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xpk hold len back vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum

* output
xpo dout hold vcc vcc sg13_lv_pmos w=0.3u l=0.18u ng=1 ; 12 ff load in under 1 ns, long for leakage
xno dout hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; 12 ff load in under 1 ns

.ends ameread_latch
