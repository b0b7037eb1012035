* control file of the first part alone, so that the second part cannot be written
let tstop = 100e-9
