* whole circuit around the generated array and stimulus
.include benches/lib/fixture.sp
.include cells/ameread_core.sp
.include cells/ameread_path.sp
.include cells/ameread.sp
.include build/seq/ameread_seq.sp
