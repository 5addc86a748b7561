# KEET controller power at typical

# Load the routed block with its parasitics
read_liberty $::env(KEET_TYPICAL_LIB)
read_db $::env(KEET_RESULTS)/6_final.odb
read_sdc $::env(KEET_SDC)
read_spef $::env(KEET_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report at the constrained 10 MHz, the typical lock (4 x 236 kHz) and the VCO's top
foreach {label period} {constraint 100.0 typical_lock 1059.3 vco_top 370.4} {
  create_clock -name clk -period $period [get_ports clk]
  set_propagated_clock [all_clocks]
  puts "power at $label, clk period $period ns"
  report_power -digits 4
}
