* whole circuit around the generated array and stimulus
* the core comes from the netlist that signoff hands over, extracted or schematic
.include benches/lib/fixture.sp
.include cells/ameread_path.sp
.include cells/ameread.sp
.include build/seq/ameread_seq.sp
