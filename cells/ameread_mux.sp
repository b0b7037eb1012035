.subckt ameread_mux bleven blodd csel cselb sn vcc vss

* even column
xne sn cselb bleven vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; carries the 0 to 0.45 v swing, minimum for sn load
xpe sn csel bleven vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, barely on below 0.45 v

* odd column
xno sn csel blodd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; carries the 0 to 0.45 v swing, minimum for sn load
xpo sn cselb blodd vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, barely on below 0.45 v

.ends ameread_mux
