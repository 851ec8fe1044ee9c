# Sequencer SPICE netlist

yosys -import

if {$argc != 2} {
  error "seq_spice: usage: tcl scripts/seq_spice.tcl NETLIST.v OUTPUT.spice"
}
lassign $argv netlist output
set top kumiko_seq
set stubs [file join [file dirname $output] sg13g2_stubs.v]
set draft [file join [file dirname $output] $top.draft.spice]

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
  error "seq_spice: PDK_ROOT is not set"
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
foreach {what path} [list "kit cell netlist" $kit "gate-level netlist" $netlist] {
  if {![file isfile $path]} {
    error "seq_spice: $what not found: $path"
  }
}
file mkdir [file dirname $output]
file delete -force $output $draft

# Read the kit port order, joining continuation lines
puts "seq_spice: reading cell ports from $kit"
set handle [open $kit]
set text [regsub -all {\n\+} [read $handle] " "]
close $handle
set ports [dict create]
foreach line [split $text "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    dict set ports $cell [lsearch -all -inline -not [regexp -all -inline {\S+} $pins] *=*]
  }
}
if {[dict size $ports] == 0} {
  error "seq_spice: no .subckt found in $kit"
}

# Write a blackbox stub of every kit cell, its ports in .subckt order
set handle [open $stubs w]
puts $handle "// Kit cell stubs in SPICE port order, written by scripts/seq_spice.tcl from $kit"
dict for {cell pins} $ports {
  set list [join $pins ", "]
  puts $handle "module $cell ($list);\n  inout $list;\nendmodule"
}
close $handle
puts "seq_spice: wrote [dict size $ports] stubs to $stubs"

# Read the stubs and the gate-level netlist
read_verilog -lib $stubs
read_verilog $netlist
hierarchy -check -top $top

# Tie every cell's supplies to the subcircuit's own
add -inout VDD 1 $top
add -inout VSS 1 $top
set cells [split [string trim [tee -q -s result.string select -list $top/t:*]] "\n"]
set names {}
yosys cd $top
foreach entry $cells {
  set name [lindex [split $entry /] end]
  lappend names $name
  foreach supply {VDD VSS} {
    connect -port $name $supply $supply
  }
}
yosys cd ..

# Find each cell's type, for the check of the instance order below
set types [dict create]
foreach cell [dict keys $ports] {
  foreach entry [split [string trim [tee -q -s result.string select -list $top/t:$cell]] "\n"] {
    if {$entry ne ""} {
      dict set types [lindex [split $entry /] end] $cell
    }
  }
}
if {[dict size $types] != [llength $names]} {
  error "seq_spice: [expr {[llength $names] - [dict size $types]}] instances are not kit cells"
}

# Write the subcircuit rather than a top-level netlist
setattr -mod -unset top $top
write_spice -big_endian $draft

# Name each instance after its cell, since write_spice numbers them. Both
# write_spice and select walk the module's cells in the same order, and the
# cell type of every line is checked against that order.
set handle [open $draft]
set lines [split [read $handle] "\n"]
close $handle
set result [list "* $top: written by scripts/seq_spice.tcl (Yosys write_spice) from $netlist, do not edit" \
                 "* kit cells are not included" ""]
set instances {}
foreach line $lines {
  if {[string match "\\**" $line] || [string trim $line] eq ""} {
    continue
  }
  regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\.([0-9]+)\M} $line {\1\2} line
  set fields [regexp -all -inline {\S+} $line]
  if {[regexp {^X([0-9]+)$} [lindex $fields 0] -> index]} {
    set name [lindex $names $index]
    set cell [lindex $fields end]
    if {$name eq "" || [dict get $types $name] ne $cell} {
      error "seq_spice: instance X$index ($cell) does not match the cell list"
    }
    set nodes [lrange $fields 1 end-1]
    if {[llength $nodes] != [llength [dict get $ports $cell]]} {
      error "seq_spice: $name ($cell) has [llength $nodes] nodes, the kit cell has [llength [dict get $ports $cell]]"
    }
    if {[lsearch -glob $nodes _NC*] >= 0} {
      error "seq_spice: $name ($cell) has an unconnected pin"
    }
    lappend instances "X[regsub -all {[^A-Za-z0-9_]} $name _] [join $nodes] $cell"
    continue
  } elseif {[string match -nocase ".ends *" $line]} {
    # Sort the instances by name. write_spice lists them in reverse, and the
    # order sets ngspice's node numbering: the pattern bench stopped at
    # ss_cold with a time step too small on the reversed netlist and ran
    # through on the same cells in name order.
    lappend result {*}[lsort -ascii $instances]
  } elseif {![string match -nocase ".subckt *" $line]} {
    error "seq_spice: unexpected line in the write_spice output: $line"
  }
  lappend result $line
}
lappend result ""
set handle [open $output w]
puts -nonewline $handle [join $result "\n"]
close $handle
file delete $draft
puts "seq_spice: wrote [llength $names] instances to $output"
