# Statistical timing of one path with the LVF groups of a library (OpenSTA's parametric OCV,
# skew-normal mode), both input edges. Prints, in the library's time unit:
#   @@ <edge at a> nominal <sum of the stages' NLDM delays>
#   @@ <edge at a> mean    <sum of the stages' mean delays: NLDM + ocv_mean_shift>
#   @@ <edge at a> sigma   <sqrt of the sum of the stages' ocv_std_dev squared>
#   @@ <edge at a> quantile <z> <arrival at y with sta_pocv_quantile = z>
#   @@ path_type <edge at a> <OpenSTA's "Path Type" of the report: max (late) unless WUDEL_PATH_DELAY was min>
# OpenSTA treats the stages as independent; z is in standard deviations (z = 3 is the
# 99.865 % quantile of a normal distribution), and with skewness the arrival is moved off
# mean + z sigma by OpenSTA's own skew correction.
# Runs alone:
#   WUDEL_LIB=out/lib/tt_025C_0v35.lib WUDEL_SLEW=60000 WUDEL_LOAD=0.01 WUDEL_PATH_DELAY=max \
#     WUDEL_POCV_MODE=skew_normal WUDEL_QUANTILES="1.6448536 2.3263479 3" sta -no_init -no_splash -exit sta/pocv_path.tcl
# (slew in the library's time unit, load in its capacitance unit; WUDEL_NETLIST defaults to
#  sta/inv_chain5.v; path delay, mode and quantiles from configs/spec.yaml, section sta, as wudel sets them)
set here [file dirname [info script]]
set netlist [expr {[info exists ::env(WUDEL_NETLIST)] ? $::env(WUDEL_NETLIST) : "$here/inv_chain5.v"}]
set quantiles $::env(WUDEL_QUANTILES)
set path_delay $::env(WUDEL_PATH_DELAY)

# The mode must be set before anything is timed: OpenSTA 3.1 crashed when the mode changed
# after a first report.
set sta_pocv_mode $::env(WUDEL_POCV_MODE)

read_liberty $::env(WUDEL_LIB)
read_verilog $netlist
link_design [file rootname [file tail $netlist]]
set_input_transition $::env(WUDEL_SLEW) [get_ports a]
set_load $::env(WUDEL_LOAD) [get_ports y]

# report_checks is the stable interface: its text is read back line by line.
proc report_text {edge} {
  set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_pocv_[pid]_$edge.rpt"]
  report_checks -${edge}_from [get_ports a] -to [get_ports y] -unconstrained -path_delay $::path_delay -fields {variation} -digits 6 > $tmp
  set fh [open $tmp]
  set text [read $fh]
  close $fh
  file delete $tmp
  return $text
}

foreach edge {rise fall} {
  set sta_pocv_quantile [lindex $quantiles 0]
  set nominal 0.0
  set shift 0.0
  set variance 0.0
  set stages 0
  foreach line [split [report_text $edge] "\n"] {
    if {[regexp {^\s*([-0-9.eE+]+)\s+mean$} $line -> v]} { set nominal [expr {$nominal + $v}]; incr stages }
    if {[regexp {^\s*([-0-9.eE+]+)\s+mean_shift$} $line -> v]} { set shift [expr {$shift + $v}] }
    if {[regexp {^\s*([-0-9.eE+]+)\s+std_dev$} $line -> v]} { set variance [expr {$variance + $v * $v}] }
  }
  puts "@@ $edge stages $stages"
  puts "@@ $edge nominal $nominal"
  puts "@@ $edge mean [expr {$nominal + $shift}]"
  puts "@@ $edge sigma [expr {sqrt($variance)}]"
  foreach z $quantiles {
    set sta_pocv_quantile $z
    set arrival ""
    foreach line [split [report_text $edge] "\n"] {
      if {[regexp {^\s*([-0-9.eE+]+)\s+data arrival time} $line -> t]} { set arrival $t }
      if {[regexp {^Path Type:\s+(\S+)} $line -> type]} { puts "@@ path_type $edge $type" }
    }
    puts "@@ $edge quantile $z $arrival"
  }
}
