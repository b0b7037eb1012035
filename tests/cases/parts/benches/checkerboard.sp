probe deck for the runner's cases of a bench in parts
.control
tran 0.2n 100n 0 5n
.endc
.end
