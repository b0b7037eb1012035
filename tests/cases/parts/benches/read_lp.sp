probe deck whose parts each include their own generated control file
.control
.include build/bench/read_lp.ctl
tran 0.2n 100n 0 1n
.endc
.end
