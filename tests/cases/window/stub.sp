* phases of one fast read, no transistors
* b falls through mid-rail at 10.1 ns and 90 percent at 10.02 ns, a falls at 12.6 ns and rises at 47.1 ns
vvcc vcc 0 1.2
va a 0 pwl(0 1.2 12.5n 1.2 12.7n 0 47n 0 47.2n 1.2)
vb b 0 pwl(0 1.2 10n 1.2 10.2n 0 49.5n 0 49.7n 1.2)
