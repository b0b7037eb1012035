window: b does not fall after the window may open, which must fail the run
.include stub.sp

vpbias pbias 0 pwl(0 0.74 9n 0.76 10.05n 0.76 13n 0.812 15n 0.79 18.5n 0.745 20n 0.77 30n 0.76)

vso0 so0 0 pwl(0 1.2 21.9n 1.2 22.1n 0)
vso1 so1 0 pwl(0 1.2 23.9n 1.2 24.1n 0)
vso2 so2 0 pwl(0 1.2 25.9n 1.2 26.1n 0)
vso3 so3 0 pwl(0 1.2 19.9n 1.2 20.1n 0)
vso4 so4 0 pwl(0 1.2 21.9n 1.2 22.1n 0)
vso5 so5 0 pwl(0 1.2 27.9n 1.2 28.1n 0)
vso6 so6 0 pwl(0 1.2 21.9n 1.2 22.1n 0)
vso7 so7 0 pwl(0 1.2 29.9n 1.2 30.1n 0)

.control
set num_threads=1
tran 0.1n 60n
set window_name = no_fall
set pbias_node = pbias
let window_after = 20n
.include ../../../benches/lib/window.ctl
.include print.ctl
.endc
.end
