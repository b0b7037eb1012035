.subckt ameread_ctrl a b c cs sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bn len lenb csel cselb vcc vss

* phase inputs
xpa abar a vcc vcc sg13_lv_pmos w=0.6u l=0.18u ng=1 ; fast rise starts p1, long for leakage
xna abar a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; light load
xpb bn b vcc vcc sg13_lv_pmos w=0.6u l=0.18u ng=1 ; eight reset gates and six inputs
xnb bn b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; light load
xpc cbar c vcc vcc sg13_lv_pmos w=0.3u l=0.18u ng=1 ; four gate inputs
xnc cbar c vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; four gate inputs

* latch enables
xplb lenb abar vcc vcc sg13_lv_pmos w=0.6u l=0.18u ng=1 ; sixteen latch gates
xnlb lenb abar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sixteen latch gates
xpl len lenb vcc vcc sg13_lv_pmos w=0.6u l=0.18u ng=1 ; sixteen latch gates
xnl len lenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sixteen latch gates

* column select
xpcb cselb cs vcc vcc sg13_lv_pmos w=0.6u l=0.18u ng=1 ; sixteen mux gates
xncb cselb cs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sixteen mux gates
xpcs csel cselb vcc vcc sg13_lv_pmos w=0.6u l=0.18u ng=1 ; sixteen mux gates
xncs csel cselb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sixteen mux gates

* bit line clamp gates
xpe1 n3even bn vcc vcc sg13_lv_pmos w=0.4u l=0.18u ng=1 ; clamp on b rising
xpe2 n3even cselb vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; static input
xne1 n3even bn evenmid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; release before a falls
xne2 evenmid cselb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; release before a falls
xpo1 n3odd bn vcc vcc sg13_lv_pmos w=0.4u l=0.18u ng=1 ; clamp on b rising
xpo2 n3odd csel vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; static input
xno1 n3odd bn oddmid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; release before a falls
xno2 oddmid csel vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; release before a falls

* source line clamp gates
xpz1 n2gate0 cbar vcc vcc sg13_lv_pmos w=0.3u l=0.18u ng=1 ; one n2 gate
xpz2 n2gate0 cselb vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; static input
xnz1 n2gate0 cbar zeromid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one n2 gate
xnz2 zeromid cselb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one n2 gate
xpy1 n2gate1 cbar vcc vcc sg13_lv_pmos w=0.3u l=0.18u ng=1 ; one n2 gate
xpy2 n2gate1 csel vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; static input
xny1 n2gate1 cbar onemid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one n2 gate
xny2 onemid csel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one n2 gate

* source line drive gates
* every phase and the column enter one nand, so no phase order can turn on p1
* while the n2 of the same line is on
xpd1 p1gate0 abar vcc vcc sg13_lv_pmos w=0.3u l=0.13u ng=1 ; turns p1 off when a rises
xpd2 p1gate0 bn vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xpd3 p1gate0 cbar vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xpd4 p1gate0 cselb vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xnd1 p1gate0 abar zero1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four, a nearest output
xnd2 zero1 bn zero2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four
xnd3 zero2 cbar zero3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four
xnd4 zero3 cselb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four
xpq1 p1gate1 abar vcc vcc sg13_lv_pmos w=0.3u l=0.13u ng=1 ; turns p1 off when a rises
xpq2 p1gate1 bn vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xpq3 p1gate1 cbar vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xpq4 p1gate1 csel vcc vcc sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
xnq1 p1gate1 abar one1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four, a nearest output
xnq2 one1 bn one2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four
xnq3 one2 cbar one3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four
xnq4 one3 csel vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of four

* source line drivers and clamps
xp1a sl0 p1gate0 vcc vcc sg13_lv_pmos w=1.5u l=0.18u ng=1 ; 60 ff to 90 percent in 3 ns, long for leakage
xp1b sl1 p1gate1 vcc vcc sg13_lv_pmos w=1.5u l=0.18u ng=1 ; 60 ff to 90 percent in 3 ns, long for leakage
xn2a sl0 n2gate0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; discharges 60 ff in under 1 ns
xn2b sl1 n2gate1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; discharges 60 ff in under 1 ns

* bit line clamps
xn3a bl0 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3b bl1 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3c bl2 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3d bl3 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3e bl4 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3f bl5 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3g bl6 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3h bl7 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3i bl8 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3j bl9 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3k bl10 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3l bl11 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3m bl12 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3n bl13 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3o bl14 n3even vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one
xn3p bl15 n3odd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, leaks least on a one

.ends ameread_ctrl
