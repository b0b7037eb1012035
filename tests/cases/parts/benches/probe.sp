probe deck with its own step cap, for the runner's retry cases
.control
tran 0.2n 100n 0 7n
.endc
.end
