# yosys -c flow/synth.tcl, run from the project root
# writes build/seq/seq.v and build/seq/seq.spice

yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set models $kit/spice/sg13g2_stdcell.spice
set out build/seq
file mkdir $out

# dont_use cells
set avoid {}
set handle [open $liberty]
set cell ""
while {[gets $handle line] >= 0} {
  if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
    set cell $name
  } elseif {$cell ne "" && [regexp {^\s*dont_use\s*:\s*true} $line]} {
    lappend avoid -dont_use $cell
  }
}
close $handle

# kit cells as blackboxes in their SPICE pin order
# The supplies are left out here and added to every instance at the end.
set stubs [open $out/cells.v w]
set handle [open $models]
while {[gets $handle line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\w+)\s+(.*\S)} $line -> name pins]} {
    set pins [lrange $pins 0 end-2]
    puts $stubs "(* blackbox *) module $name ([join $pins {, }]);"
    foreach pin $pins {
      if {[regexp {^(Q|Q_N|X|Y|Z|GCLK|L_HI|L_LO)$} $pin]} {
        puts $stubs "  output $pin;"
      } else {
        puts $stubs "  input $pin;"
      }
    }
    puts $stubs "endmodule"
  }
}
close $handle
close $stubs

# synthesis
read_verilog -lib $out/cells.v
read_verilog -sv rtl/seq.sv
hierarchy -check -top seq
synth -top seq -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format _
opt_clean -purge
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -selected $out/seq.v

# write_spice leaves the top module unwrapped, so it loses its top mark first
setattr -mod -unset top seq
write_spice $out/raw.spice

# supplies on every cell, and the agreed port order
set order {vdd vss clk en start test}
for {set p 0} {$p < 9} {incr p} {
  foreach b {2 1 0} { lappend order w${p}_$b }
}
lappend order ready valid err hold_b az
for {set b 8} {$b >= 0} {incr b -1} { lappend order sel_$b }
lappend order take xfer xp_b xn_b samp strobe_b clr_b

set handle [open $out/raw.spice]
set text [read $handle]
close $handle
set lines {}
set inside 0
foreach line [split $text \n] {
  if {[regexp -nocase {^\.subckt\s+seq\s+(.*)$} $line -> pins]} {
    if {[lsort [concat vdd vss $pins]] ne [lsort $order]} {
      error "seq ports differ from the agreed order: $pins"
    }
    set line ".subckt seq [join $order]"
    set inside 1
  } elseif {[regexp -nocase {^\.ends} $line]} {
    set line ".ends seq"
    set inside 0
  } elseif {$inside && [regexp {^X} $line]} {
    set line "[lrange $line 0 end-1] vdd vss [lindex $line end]"
  } elseif {$inside && [regexp {^\w} $line]} {
    error "unexpected element in the seq netlist: $line"
  }
  lappend lines $line
}
set handle [open $out/seq.spice w]
puts $handle [join $lines \n]
close $handle
