# Sign-off-like timing of the routed logic at ONE Liberty corner (OpenROAD's
# OpenSTA): the final ODB, the kit's Liberty of that corner alone, the flow's
# SDC, propagated clocks and OpenRCX's SPEF of the routed nets.
#   openroad -exit -no_init -threads 1 flow/sta.tcl
# with STA_ODB, STA_SPEF, STA_SDC, STA_LIB and STA_CORNER set (benches/flow.py).
# Prints `setup_slack_ns = X` and `hold_slack_ns = Y`, and the worst path of
# each check as `path ...` lines for the bench to turn into comments.
foreach var {STA_ODB STA_SPEF STA_SDC STA_LIB STA_CORNER} {
  if {![info exists ::env($var)]} { puts "sta: $var not set"; exit 2 }
}
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Electrical limits of the Liberty (slew, capacitance) after the
# flow's repairs: counts here, the violators (fanout too) in CORNER_limits.rpt.
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_cap_violations = [sta::max_capacitance_violation_count]"
sta::redirect_file_begin $::env(STA_CORNER)_limits.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

proc path_summary { kind path_end } {
  set path [$path_end path]
  set start [get_full_name [get_property $path_end startpoint]]
  set end   [get_full_name [get_property $path_end endpoint]]
  set sclk  [get_property $path_end startpoint_clock]
  set eclk  [get_property $path_end endpoint_clock]
  set sname [expr {$sclk eq "" ? "-" : [get_name $sclk]}]
  set ename [expr {$eclk eq "" ? "-" : [get_name $eclk]}]
  set cells 0
  foreach pin [get_property $path_end points] {
    set p [get_property $pin pin]
    if {![catch {get_property $p direction} dir] && $dir eq "output"} { incr cells }
  }
  puts [format "path %s slack=%.3f start=%s (%s) end=%s (%s) cells=%d" \
    $kind [get_property $path_end slack] $start $sname $end $ename $cells]
}

foreach {kind delay} {setup max hold min} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
  if {[llength $ends] == 0} { puts "sta: no $kind path"; exit 3 }
  set worst [lindex $ends 0]
  puts [format "%s_slack_ns = %.4f" $kind [get_property $worst slack]]
  # the worst path of each capture clock and check, worst first
  foreach pe $ends { path_summary $kind $pe }
  sta::redirect_file_begin $::env(STA_CORNER)_$kind.rpt
  report_checks -path_delay $delay -group_path_count 1 -format full_clock_expanded \
    -fields {fanout cap slew} -digits 3
  sta::redirect_file_end
}

# Crossings (with STA_CROSSINGS = 1): the clock groups lifted, every endpoint that
# a path from another clock reaches, as `cross FROM TO START END` lines. The bench
# sorts them into the synchronisers' first stages and the rest.
if {[info exists ::env(STA_CROSSINGS)] && $::env(STA_CROSSINGS) eq "1"} {
  unset_clock_groups -asynchronous -name async_domains
  set clocks {clk_fb clk_ref pclk}
  foreach from $clocks {
    foreach to $clocks {
      if {$from eq $to} continue
      foreach delay {max} {
        set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
          -path_delay $delay -group_path_count 100000 -endpoint_path_count 1 \
          -unique_paths_to_endpoint]
        foreach pe $ends {
          puts [format "cross %s %s %s %s" $from $to \
            [get_full_name [get_property $pe startpoint]] \
            [get_full_name [get_property $pe endpoint]]]
        }
      }
    }
  }
  puts "crossings_listed = 1"
}
