.subckt ameread_tref vcg rd ms pbias enf enl vcc vss
* enables
xp_rdb rdb rd vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_rdb rdb rd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
xp_msb msb ms vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_msb msb ms vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
xp_enfb1 enfb rd vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xp_enfb2 enfb ms vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_enfb1 enfb rd enfs vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xn_enfb2 enfs ms vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xp_enf enf enfb vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ also the eight fast footers, static while RD is high
xn_enf enf enfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic
xp_enlb1 enlb rd vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xp_enlb2 enlb msb vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic
xn_enlb1 enlb rd enls vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xn_enlb2 enls msb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ logic
xp_enl enl enlb vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ also the eight low-power footers, static while RD is high
xn_enl enl enlb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic

* tap divider
* The divider is cut at its foot, so the taps rest at vcg in standby and the replica pulls pbias down hard until they settle.
xr_top vcg tapl vss rhigh w=1e-6 l=27.2e-6 $ sets the low-power tap
xr_mid tapl tapf vss rhigh w=1e-6 l=11.8e-6 $ sets the gap
xr_bot tapf foot vss rhigh w=1e-6 l=11.5e-6 $ sets the fast tap
xn_div foot rd vss vss sg13_lv_nmos w=16u l=0.13u ng=1 $ wide so its resistance barely moves the taps

* replica supply and pbias preset
xp_head rep rdb vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 $ cuts the diodes off while rd is low
xn_pre pbias rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds pbias low so it settles from below

* disabled branch feet held at vcc while rd is high
* A floating foot charged through its n4 from pbias, a load as large as the replica's own current
* that kept pbias from settling for 400 ns at ss_cold.
xp_pu pu rdb vcc vcc sg13_lv_pmos w=0.3u l=0.13u ng=1 $ off in standby, where the taps rest at vcg
xp_puf1 footf1 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_pul1 footl1 enl pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf2 footf2 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_pul2 footl2 enl pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf3 footf3 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_pul3 footl3 enl pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf4 footf4 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_pul4 footl4 enl pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1

* replica units, each a copy of the inverter
* Every p2 copy sits on the fast tap in both modes. Its drop is microvolts, so the mode makes no difference.
xp2r1 mid1 tapf rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r1 pbias pbias mid1 vcc sg13_lv_pmos w=0.2u l=2u ng=1 $ as p3
xn4fr1 pbias tapf footf1 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr1 footf1 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr1 pbias tapl footl1 vss sg13_lv_nmos w=0.24u l=12.8u ng=1 $ as n4l
xn5lr1 footl1 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
xp2r2 mid2 tapf rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r2 pbias pbias mid2 vcc sg13_lv_pmos w=0.2u l=2u ng=1 $ as p3
xn4fr2 pbias tapf footf2 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr2 footf2 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr2 pbias tapl footl2 vss sg13_lv_nmos w=0.24u l=12.8u ng=1 $ as n4l
xn5lr2 footl2 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
xp2r3 mid3 tapf rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r3 pbias pbias mid3 vcc sg13_lv_pmos w=0.2u l=2u ng=1 $ as p3
xn4fr3 pbias tapf footf3 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr3 footf3 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr3 pbias tapl footl3 vss sg13_lv_nmos w=0.24u l=12.8u ng=1 $ as n4l
xn5lr3 footl3 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
xp2r4 mid4 tapf rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as p2
xp3r4 pbias pbias mid4 vcc sg13_lv_pmos w=0.2u l=2u ng=1 $ as p3
xn4fr4 pbias tapf footf4 vss sg13_lv_nmos w=3u l=1u ng=1 $ as n4f
xn5fr4 footf4 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5f
xn4lr4 pbias tapl footl4 vss sg13_lv_nmos w=0.24u l=12.8u ng=1 $ as n4l
xn5lr4 footl4 enl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as n5l
.ends
