.subckt ameread_tref vcg rd ms pbias vcc vss
* enables
xp_rdb rdb rd vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_rdb rdb rd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
xp_msb msb ms vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_msb msb ms vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
xp_enfb1 enfb rd vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xp_enfb2 enfb ms vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_enfb1 enfb rd enfs vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xn_enfb2 enfs ms vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xp_enf enf enfb vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_enf enf enfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
xp_enlb1 enlb rd vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xp_enlb2 enlb msb vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_enlb1 enlb rd enls vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xn_enlb2 enls msb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xp_enl enl enlb vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_enl enl enlb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic

* tap divider
* the divider is cut at its top, so the taps rest at ground in standby, settle within 15 ns of rd
* rising and never drive the replica n4s hard enough to pull pbias far below its level.
xp_top top rdb vcg vcg sg13_lv_pmos w=8u l=0.13u ng=1 $ well on vcg, wide so it lowers the taps by at most 0.6%
xr_top top tapl vss rhigh w=0.5e-6 l=56e-6 $ sets the low-power tap
xr_mid tapl tapf vss rhigh w=0.5e-6 l=22e-6 $ sets the gap
xr_bot tapf vss vss rhigh w=0.5e-6 l=23e-6 $ sets the fast tap

* replica supply and pbias preset
xp_head rep rdb vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 $ cuts the diodes off while rd is low
xn_pre pbias rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds pbias low so it settles from below

* mode step
* at the cold corners the two modes' pbias levels lie about 40 mV apart, and the replica's few nA
* need hundreds of ns to cover that. this gate steps pbias up as the fast branch takes over and down
* as it hands back. at tt and the hot corners the levels lie the other way and the replica undoes the step
* within a few ns.
xn_step pbias enf pbias vss sg13_lv_nmos w=3u l=0.13u ng=1 $ width sets the step, 80 mV at ss_cold before the released branch draws part back

* replica units, each a copy of the inverter
* every p2 copy is driven by rdb. it is on a little harder than the inverter's p2, which moves the
* trip by under 0.4 mV, and in standby it blocks the leakage of xp_head into the held pbias.
xp2r1 mid1 rdb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r1 pbias pbias mid1 vcc sg13_lv_pmos w=0.7u l=1u ng=1 $ as p3
xn4fr1 pbias tapf footf1 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr1 footf1 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr1 pbias tapl footl1 vss sg13_lv_nmos w=0.3u l=12u ng=1 $ as n4l
xn5lr1 footl1 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
xp2r2 mid2 rdb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r2 pbias pbias mid2 vcc sg13_lv_pmos w=0.7u l=1u ng=1 $ as p3
xn4fr2 pbias tapf footf2 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr2 footf2 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr2 pbias tapl footl2 vss sg13_lv_nmos w=0.3u l=12u ng=1 $ as n4l
xn5lr2 footl2 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
xp2r3 mid3 rdb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r3 pbias pbias mid3 vcc sg13_lv_pmos w=0.7u l=1u ng=1 $ as p3
xn4fr3 pbias tapf footf3 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr3 footf3 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr3 pbias tapl footl3 vss sg13_lv_nmos w=0.3u l=12u ng=1 $ as n4l
xn5lr3 footl3 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
xp2r4 mid4 rdb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r4 pbias pbias mid4 vcc sg13_lv_pmos w=0.7u l=1u ng=1 $ as p3
xn4fr4 pbias tapf footf4 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr4 footf4 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr4 pbias tapl footl4 vss sg13_lv_nmos w=0.3u l=12u ng=1 $ as n4l
xn5lr4 footl4 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
.ends
