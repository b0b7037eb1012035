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
xp_enf enf enfb vcc vcc sg13_lv_pmos w=0.6u l=0.13u ng=1 $ also every fast footer and the fast feet's pull-ups, static while RD is high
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
xr_mid tapl tapf vss rhigh w=1e-6 l=12.3e-6 $ sets the gap
xr_bot tapf foot vss rhigh w=1e-6 l=11e-6 $ sets the fast tap
xn_div foot rd vss vss sg13_lv_nmos w=16u l=0.13u ng=1 $ wide so its resistance barely moves the taps

* replica supply and pbias preset
xp_head rep rdb vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 $ cuts the diodes off while rd is low
xn_pre pbias rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds pbias low so it settles from below
xc_pbias vcc pbias vcc vcc sg13_lv_pmos w=2u l=4u ng=1 $ decouples the outputs' kick; a larger one slows pbias after a mode change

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
xp_puf5 footf5 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf6 footf6 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf7 footf7 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf8 footf8 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf9 footf9 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf10 footf10 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf11 footf11 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf12 footf12 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf13 footf13 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf14 footf14 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf15 footf15 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_puf16 footf16 enf pu vcc sg13_lv_pmos w=0.3u l=0.13u ng=1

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

* fast-only replica units, cut off outside fast mode
* They give the fast replica four times its current, so pbias still settles in
* the two clock periods after RD rises with xc_pbias on it.
xp2r5 mid5 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r5 pbias pbias mid5 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr5 pbias tapf footf5 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr5 footf5 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r6 mid6 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r6 pbias pbias mid6 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr6 pbias tapf footf6 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr6 footf6 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r7 mid7 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r7 pbias pbias mid7 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr7 pbias tapf footf7 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr7 footf7 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r8 mid8 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r8 pbias pbias mid8 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr8 pbias tapf footf8 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr8 footf8 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r9 mid9 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r9 pbias pbias mid9 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr9 pbias tapf footf9 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr9 footf9 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r10 mid10 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r10 pbias pbias mid10 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr10 pbias tapf footf10 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr10 footf10 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r11 mid11 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r11 pbias pbias mid11 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr11 pbias tapf footf11 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr11 footf11 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r12 mid12 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r12 pbias pbias mid12 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr12 pbias tapf footf12 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr12 footf12 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r13 mid13 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r13 pbias pbias mid13 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr13 pbias tapf footf13 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr13 footf13 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r14 mid14 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r14 pbias pbias mid14 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr14 pbias tapf footf14 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr14 footf14 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r15 mid15 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r15 pbias pbias mid15 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr15 pbias tapf footf15 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr15 footf15 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2r16 mid16 enfb rep vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3r16 pbias pbias mid16 vcc sg13_lv_pmos w=0.2u l=2u ng=1
xn4fr16 pbias tapf footf16 vss sg13_lv_nmos w=3u l=1u ng=1
xn5fr16 footf16 enf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
