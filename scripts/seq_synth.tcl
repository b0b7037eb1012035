yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(SEQ_BUILD)

# cell blackboxes in the pin order of the kit netlist
# Directions come from the kit Verilog. The supplies stay ports, so that
# write_spice leaves a slot for them in every instance.
set outputs [dict create]
set file [open $stdcell/verilog/sg13g2_stdcell.v]
set module ""
foreach line [split [read $file] \n] {
  if {[regexp {^\s*module\s+(\w+)} $line -> name]} {
    set module $name
  } elseif {$module ne "" && [regexp {^\s*output\s+([^;]+);} $line -> names]} {
    foreach pin [split $names ,] {
      dict lappend outputs $module [string trim $pin]
    }
  }
}
close $file

set file [open $stdcell/spice/sg13g2_stdcell.spice]
set blackboxes [open $out/stdcell_bb.v w]
foreach line [split [read $file] \n] {
  if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} continue
  set pins [regexp -all -inline {\S+} $pins]
  set cell_outputs [expr {[dict exists $outputs $cell] ? [dict get $outputs $cell] : {}}]
  puts $blackboxes "(* blackbox *)"
  puts $blackboxes "module $cell ([join $pins {, }]);"
  foreach pin $pins {
    if {$pin in {VDD VSS}} {
      puts $blackboxes "  inout $pin;"
    } elseif {$pin in $cell_outputs} {
      puts $blackboxes "  output $pin;"
    } else {
      puts $blackboxes "  input $pin;"
    }
  }
  puts $blackboxes "endmodule"
}
close $blackboxes
close $file

# read and map
read_verilog -lib $out/stdcell_bb.v
read_verilog -sv rtl/ameread_seq.sv
hierarchy -check -top ameread_seq
synth -top ameread_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# plain names for the bus bits, so that both netlists agree with the deck
yosys cd ameread_seq
foreach bus {row pa pb} {
  for {set bit 0} {$bit < 4} {incr bit} {
    yosys rename [format {\%s[%d]} $bus $bit] $bus$bit
  }
}
yosys cd ..
yosys rename -enumerate

# checks and netlists
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/ameread_seq_syn.v
setattr -mod -unset top ameread_seq
write_spice -neg vss -pos vddd $out/ameread_seq_raw.sp
