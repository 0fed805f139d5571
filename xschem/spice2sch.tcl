#!/usr/bin/env tclsh
# =============================================================================
# spice2sch.tcl : types out an xschem schematic and symbol from a cell list
# =============================================================================
# usage: tclsh spice2sch.tcl src/CELL.cir OUTDIR

set pdk_sym sky130_fd_pr

# pin offsets of the kit symbols at rotation 0
array set pins {
  mos   {D {20 -30} G {-20 0} S {20 30} B {20 0}}
  pmos  {S {20 -30} G {-20 0} D {20 30} B {20 0}}
  res   {M {0 30} P {0 -30} B {-20 0}}
  cap   {c0 {0 -30} c1 {0 30}}
  capa  {p {0 -30} m {0 30}}
}

proc device_kind {model} {
  if {[string match *nfet* $model]} { return [list mos {D G S B}] }
  if {[string match *pfet* $model]} { return [list pmos {D G S B}] }
  if {[string match *res_* $model]} { return [list res {M P B}] }
  if {[string match *cap_mim* $model]} { return [list cap {c0 c1}] }
  error "unknown model $model"
}

# read the cell list, joining continuation lines
set src [lindex $argv 0]
set outdir [lindex $argv 1]
set fh [open $src]
set lines {}
foreach raw [split [read $fh] \n] {
  if {[string match +* $raw]} {
    lset lines end "[lindex $lines end] [string range $raw 1 end]"
  } else {
    lappend lines $raw
  }
}
close $fh

set cell ""
set ports {}
set devices {}
set banner {}
foreach line $lines {
  set comment ""
  if {[regexp {^([^;]*);\s*(.*)$} $line -> body comment]} { set line $body }
  set line [string trim $line]
  if {$line eq ""} { continue }
  if {[string match {\**} $line]} { lappend banner $line; continue }
  set words [regexp -all -inline {\S+} $line]
  set first [string tolower [lindex $words 0]]
  if {$first eq ".subckt"} {
    set cell [lindex $words 1]
    set ports [lrange $words 2 end]
    continue
  }
  if {$first eq ".ends"} { continue }
  lappend devices [list $words $comment]
}

# schematic
set sch [open [file join $outdir $cell.sch] w]
puts $sch "v {xschem version=3.4.7 file_version=1.2}"
puts $sch "G {}"
puts $sch "K {}"
puts $sch "V {}"
puts $sch "S {}"
puts $sch "E {}"
puts $sch "T {$cell: typed out by spice2sch.tcl from src/$cell.cir} 0 -200 0 0 0.5 0.5 {}"

set y -100
foreach port $ports {
  puts $sch "C {iopin.sym} -300 $y 0 0 {name=p_$port lab=$port}"
  incr y 40
}

set index 0
foreach entry $devices {
  lassign $entry words comment
  set name [lindex $words 0]
  set x [expr {($index % 4) * 500}]
  set y [expr {($index / 4) * 250}]
  incr index
  set letter [string toupper [string index $name 0]]
  if {$letter eq "C"} {
    # wire load estimate
    lassign [lrange $words 1 3] n1 n2 value
    puts $sch "C {capa.sym} $x $y 0 0 {name=$name value=$value}"
    set kind capa
    set order {p m}
    set nets [list $n1 $n2]
  } else {
    set params {}
    set nets {}
    set model ""
    foreach word [lrange $words 1 end] {
      if {[string match *=* $word]} {
        lappend params $word
      } elseif {[string match sky130_fd_pr__* $word]} {
        set model [string range $word [string length sky130_fd_pr__] end]
      } else {
        lappend nets $word
      }
    }
    lassign [device_kind $model] kind order
    set props "name=[string range $name 1 end] model=$model spiceprefix=X [join $params { }]"
    puts $sch "C {$pdk_sym/$model.sym} $x $y 0 0 {$props}"
  }
  foreach pin $order net $nets {
    lassign [dict get $pins($kind) $pin] px py
    puts $sch "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 0 {name=l_${name}_$pin lab=$net}"
  }
  if {$comment ne ""} {
    puts $sch "T {$comment} [expr {$x + 60}] [expr {$y - 20}] 0 0 0.25 0.25 {}"
  }
}
close $sch

# symbol
set sym [open [file join $outdir $cell.sym] w]
puts $sym "v {xschem version=3.4.7 file_version=1.2}"
puts $sym "G {}"
puts $sym "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
puts $sym "V {}"
puts $sym "S {}"
puts $sym "E {}"
set height [expr {[llength $ports] * 20 + 20}]
puts $sym "L 4 -80 -10 80 -10 {}"
puts $sym "L 4 -80 $height 80 $height {}"
puts $sym "L 4 -80 -10 -80 $height {}"
puts $sym "L 4 80 -10 80 $height {}"
set y 10
foreach port $ports {
  puts $sym "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$port dir=inout}"
  puts $sym "L 4 -100 $y -80 $y {}"
  puts $sym "T {$port} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
  incr y 20
}
puts $sym "T {@symname} -60 -30 0 0 0.3 0.3 {}"
puts $sym "T {@name} -60 [expr {$height + 5}] 0 0 0.3 0.3 {}"
close $sym
