.subckt ameread_core a b c rd cs ms vcg sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 so0 so1 so2 so3 so4 so5 so6 so7 len lenb csel cselb vcc vss
xctrl a b c cs ms sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bn fenf fenl len lenb csel cselb vcc vss ameread_ctrl
xtref vcg rd ms pbias vcc vss ameread_tref

* eight sensing inverters, one orientation
xsense0 sn0 so0 pbias bn fenf fenl vcc vss ameread_sense
xsense1 sn1 so1 pbias bn fenf fenl vcc vss ameread_sense
xsense2 sn2 so2 pbias bn fenf fenl vcc vss ameread_sense
xsense3 sn3 so3 pbias bn fenf fenl vcc vss ameread_sense
xsense4 sn4 so4 pbias bn fenf fenl vcc vss ameread_sense
xsense5 sn5 so5 pbias bn fenf fenl vcc vss ameread_sense
xsense6 sn6 so6 pbias bn fenf fenl vcc vss ameread_sense
xsense7 sn7 so7 pbias bn fenf fenl vcc vss ameread_sense

* estimated wire loads, removed when the core is drawn
xwires pbias bn fenf fenl sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 vss ameread_core_wires
.ends

.subckt ameread_core_wires pbias bn fenf fenl sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 vss
* control lines run along the row of eight inverters, about 60 um at 0.1 fF/um
cw_pbias pbias vss 6f
cw_bn bn vss 6f
cw_fenf fenf vss 6f
cw_fenl fenl vss 6f
* mux to inverter, about 5 um
cw_sn0 sn0 vss 0.5f
cw_sn1 sn1 vss 0.5f
cw_sn2 sn2 vss 0.5f
cw_sn3 sn3 vss 0.5f
cw_sn4 sn4 vss 0.5f
cw_sn5 sn5 vss 0.5f
cw_sn6 sn6 vss 0.5f
cw_sn7 sn7 vss 0.5f
.ends
