window known answer: so6 is still high when a rises, so it stands for the latest bit with sn6 at 440 mV
.include stub.sp

vpbias pbias 0 pwl(0 0.74 9n 0.76 10.05n 0.76 13n 0.812 15n 0.79 18.5n 0.745 20n 0.77 30n 0.76)

* so6 stays high
vso0 so0 0 pwl(0 1.2 21.9n 1.2 22.1n 0)
vso1 so1 0 pwl(0 1.2 23.9n 1.2 24.1n 0)
vso2 so2 0 pwl(0 1.2 25.9n 1.2 26.1n 0)
vso3 so3 0 pwl(0 1.2 19.9n 1.2 20.1n 0)
vso4 so4 0 pwl(0 1.2 21.9n 1.2 22.1n 0)
vso5 so5 0 pwl(0 1.2 27.9n 1.2 28.1n 0)
vso6 so6 0 1.2
vso7 so7 0 pwl(0 1.2 29.9n 1.2 30.1n 0)

* sense nodes
vsn0 sn0 0 pwl(0 0 15n 0 25n 0.45)
vsn1 sn1 0 pwl(0 0 15n 0 25n 0.45)
vsn2 sn2 0 pwl(0 0 15n 0 25n 0.45)
vsn3 sn3 0 pwl(0 0 15n 0 25n 0.45)
vsn4 sn4 0 pwl(0 0 15n 0 25n 0.45)
vsn5 sn5 0 pwl(0 0 15n 0 25n 0.45)
vsn6 sn6 0 pwl(0 0 15n 0 45n 0.44)
vsn7 sn7 0 pwl(0 0 15n 0 25n 0.45)

.control
set num_threads=1
tran 0.1n 60n
set window_name = undecided
set pbias_node = pbias
let window_after = 5n
set late
.include ../../../benches/lib/window.ctl
.include print.ctl
.endc
.end
