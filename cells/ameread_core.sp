.subckt ameread_core a b c rd cs ms vcg sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 so0 so1 so2 so3 so4 so5 so6 so7 len lenb csel cselb vcc vss
xctrl a b c cs sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bn len lenb csel cselb vcc vss ameread_ctrl
* The trip reference's enables also switch the inverters' footers. Each footer
* conducts while RD is high in its own mode and stays on through B: a footer
* that turned off as B rose let the clamped sense node pull its foot below
* ground through N4's gate, and the reset PMOS then refilled that foot through
* N4 for the rest of the cycle (design notes, Low-power read charge). With RD
* low both are off, so the eight weak-inversion pull-downs cannot leak.
xtref vcg rd ms pbias fenf fenl vcc vss ameread_tref

* eight sensing inverters, one orientation
xsense0 sn0 so0 pbias bn fenf fenl vcc vss ameread_sense
xsense1 sn1 so1 pbias bn fenf fenl vcc vss ameread_sense
xsense2 sn2 so2 pbias bn fenf fenl vcc vss ameread_sense
xsense3 sn3 so3 pbias bn fenf fenl vcc vss ameread_sense
xsense4 sn4 so4 pbias bn fenf fenl vcc vss ameread_sense
xsense5 sn5 so5 pbias bn fenf fenl vcc vss ameread_sense
xsense6 sn6 so6 pbias bn fenf fenl vcc vss ameread_sense
xsense7 sn7 so7 pbias bn fenf fenl vcc vss ameread_sense

.ends
