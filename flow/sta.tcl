foreach name {STA_LIBERTY STA_ODB STA_SDC STA_SPEF STA_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "sta: $name is not set"
    exit 1
  }
}

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_cmd_units -time ns

# worst path to each output, one line for each check
set report [open $::env(STA_REPORT) w]
foreach port [all_outputs] {
  set name [get_full_name $port]
  puts $report "output $name"
  foreach {check delay} {setup max hold min} {
    foreach path_end [find_timing_paths -to $port -path_delay $delay] {
      puts $report "$check $name [get_property $path_end slack]"
    }
  }
}
close $report
