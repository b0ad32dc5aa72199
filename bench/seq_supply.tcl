#!/usr/bin/env tclsh
# ============================================================================
#  seq_supply.tcl      sequencer supply current beside the chain
# ============================================================================
# Runs after each chain run, in its run folder. The chain's sequencer runs in
# Icarus and draws nothing, and a kit-cell copy inside the chain doubles its
# run time, so its kit-cell netlist runs here alone, on the chain's corner
# and sample, with its inputs as the locked macro gives them. Its state is
# fixed once valid is set, so 1 us from 5 us stands for the chain's last
# microsecond.

proc fail {message} {
    puts stderr "seq_supply: $message"
    exit 1
}

proc read_text {name} {
    if {![file readable $name]} { fail "no $name" }
    set handle [open $name]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
#  Chain figures and corner header
# ----------------------------------------------------------------------------
if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set run_dir $env(SIGNOFF_DIR)
set root    [pwd]

set macro_mw ""
foreach line [split [read_text [file join $run_dir run.log]] \n] {
    regexp {^macro_power_mw = (\S+)$} [string trim $line] -> macro_mw
}
if {![string is double -strict $macro_mw]} { fail "the chain printed no macro_power_mw" }

# Models, seed, temperature and supply are the lines ahead of the cells
set header {}
set found  0
foreach line [split [read_text [file join $run_dir run.sp]] \n] {
    if {[string match ".include cells.spice*" $line]} { set found 1; break }
    if {[string match ".*" $line]} { lappend header $line }
}
if {!$found || [llength $header] == 0} { fail "no corner header in run.sp" }

set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set seq   [file join $root build liftone_seq.spice]
foreach name [list $cells $seq] {
    if {![file readable $name]} { fail "no $name" }
}

# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------
# The clock comes from sq_buf with sub-nanosecond edges, en rises at 0.2 us
# as in the chain, and clk_ok and lock_ok follow en. The outputs see the
# gate capacitance of the kit inverters that buffer them.
set deck [file join $run_dir seq_supply.sp]
set handle [open $deck w]
puts $handle "liftone sequencer supply current"
puts $handle [join $header \n]
puts $handle ".include $cells"
puts $handle ".include $seq"
puts $handle {
vdd   vdd   0 {vdd}
vclk  clk   0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
ven   en    0 pwl(0 0 0.2u 0 0.21u {vdd})
xseq  vdd 0 clk en en en pre hold valid liftone_seq
cpre  pre   0 5f
chold hold  0 3f
cval  valid 0 3f

.save i(vdd) v(vdd) v(valid)
.tran 0.1n 6u 0 2n

.control
set num_threads=1
set ngbehavior=hsa
run
let t_last = time[length(time)-1]
if t_last < 6u - 1n
  echo "seq_supply: record ends at $&t_last s"
else
  meas tran seq_current avg i(vdd)   from=5u to=6u
  meas tran valid_end   avg v(valid) from=5u to=6u
  let seq_power_mw = -1000*seq_current*mean(v(vdd))
  echo "seq_power_mw = $&seq_power_mw"
  echo "seq_valid_v = $&valid_end"
end
.endc
.end}
close $handle

# ----------------------------------------------------------------------------
#  Run and sum
# ----------------------------------------------------------------------------
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    if {![regexp {seq_power_mw = } $output]} {
        fail "ngspice failed on $deck: [lindex [split $output \n] end]"
    }
}
set seq_mw  ""
set valid_v ""
foreach line [split $output \n] {
    regexp {^seq_power_mw = (\S+)$} [string trim $line] -> seq_mw
    regexp {^seq_valid_v = (\S+)$}  [string trim $line] -> valid_v
}
if {![string is double -strict $seq_mw]} { fail "no sequencer current from $deck" }
if {![string is double -strict $valid_v] || $valid_v < 0.9} {
    fail "the sequencer copy did not raise valid by 5 us, so its state differs from the chain's"
}
puts "seq_power_mw = $seq_mw"
puts "power_mw = [format %.5g [expr {$macro_mw + $seq_mw}]]"
