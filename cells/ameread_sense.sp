.subckt ameread_sense sn so pbias bn fenf fenl vcc vss
* pull-up
xp2 mid sn vcc vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ on by a volt, its drop is microvolts
xp3 so pbias mid vcc sg13_lv_pmos w=0.2u l=2u ng=1 $ long and narrow, because n4l doubles its offset in low-power mode and more gate slows pbias in the first read

* fast branch
xn4f so sn footf vss sg13_lv_nmos w=3u l=1u ng=1 $ l of 1 um gives the most weak-inversion current per area
xn5f footf fenf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ footer, far stronger than its branch

* low-power branch
xn4l so sn footl vss sg13_lv_nmos w=0.24u l=12.8u ng=1 $ narrow and long to hold its current at the higher tap, on a gate that every read charges
xn5l footl fenl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ footer, far stronger than its branch

* output reset
xp6 so bn vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, it only holds so high while b is high
.ends
