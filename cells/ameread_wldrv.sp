.subckt ameread_wldrv pa pb vcg wl cg vcc vss

* row decode
xpa selbar pa vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xpb selbar pb vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xna selbar pa decode vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack of two, drives about 4 ff
xnb decode pb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack of two, drives about 4 ff

* wordline
xpw wl selbar vcc vcc sg13_lv_pmos w=0.3u l=0.25u ng=1 ; 15 ff in a few ns, long for leakage
xnw wl selbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; grounds wl

* control gate
xpg cg selbar vcg vcc sg13_lv_pmos w=1u l=0.13u ng=1 ; carries cg above 0.4 v where the nmos is off
xng cg wl vcg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fast start from ground
xnc cg selbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; grounds cg

.ends ameread_wldrv
