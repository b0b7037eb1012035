window: no output falls, which must fail the run
.include stub.sp

vpbias pbias 0 pwl(0 0.74 9n 0.76 10.05n 0.76 13n 0.812 15n 0.79 18.5n 0.745 20n 0.77 30n 0.76)

* every output stays high
vso0 so0 0 1.2
vso1 so1 0 1.2
vso2 so2 0 1.2
vso3 so3 0 1.2
vso4 so4 0 1.2
vso5 so5 0 1.2
vso6 so6 0 1.2
vso7 so7 0 1.2

.control
set num_threads=1
tran 0.1n 60n
set window_name = missing_output
set pbias_node = pbias
let window_after = 5n
.include ../../../benches/lib/window.ctl
.include print.ctl
.endc
.end
