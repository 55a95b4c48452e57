# Times in ps and loads in fF, as the kit's Liberty has them. The deserialiser's figures come
# from data/deser_timing.json through the flow bench, which sets the RX_ variables below.
current_design rx_logic

proc rx_value { name } {
  if { ![info exists ::env($name)] } {
    error "$name is not set: run the flow through python3 -m loctapline.benches.flow"
  }
  return $::env($name)
}

set fast_period  [rx_value RX_CK1G25_PERIOD_PS]
set fast_high    [rx_value RX_CK1G25_HIGH_PS]
set word_early   [rx_value RX_CK625_EARLY_PS]
set word_late    [rx_value RX_CK625_LATE_PS]
set launch_min   [rx_value RX_LAUNCH_MIN_PS]
set launch_max   [rx_value RX_LAUNCH_MAX_PS]

# CLOCKS
# Both clocks come from the deserialiser and are related: ck625 rises a short delay after a
# falling edge of ck1g25. The spread of that delay over the corners is its source latency.
create_clock -name ck1g25 -period $fast_period -waveform [list 0 $fast_high] [get_ports ck1g25]
create_clock -name ck625 -period [expr {2 * $fast_period}] \
  -waveform [list $fast_high [expr {$fast_high + $fast_period}]] [get_ports ck625]
set_clock_latency -source -early $word_early [get_clocks ck625]
set_clock_latency -source -late $word_late [get_clocks ck625]
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
if { [info exists ::clock_tree_built] } {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2.0 [all_outputs]

# WORDS
# Words leave the deserialiser on the falling edge of ck1g25 and are taken on the next rise.
set words [get_ports {data_word[*] error_word[*]}]
set_input_delay -clock ck1g25 -clock_fall -min $launch_min $words
set_input_delay -clock ck1g25 -clock_fall -max $launch_max $words

# REGISTER PORT
# The host runs its bus on ck625 and uses half of each cycle.
set word_period [expr {2 * $fast_period}]
set registers [get_ports {reg_sel reg_enable reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ck625 -min 0 $registers
set_input_delay -clock ck625 -max [expr {0.5 * $word_period}] $registers
set_output_delay -clock ck625 -min 0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ck625 -max [expr {0.5 * $word_period}] [get_ports {reg_rdata[*]}]

# CODES TO THE ANALOG
# The analog blocks hold these levels and sample none of them. Each word must settle within
# half a ck625 cycle so that a code and mute change together.
set codes [get_ports {dcode[*] gcode[*] mute weight0[*] weight1[*] weight2[*] weight3[*] \
  weight4[*] strim[*] etrim[*] otrim[*] rtrim[*] state[*] fail_cause[*]}]
set_output_delay -clock ck625 -min 0 $codes
set_output_delay -clock ck625 -max [expr {0.5 * $word_period}] $codes

# RESET
# rst_n is asynchronous and each clock has its own synchroniser, so the port keeps only a
# bound on its setup side.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.5 * $fast_period}]
set_false_path -hold -from [get_ports rst_n]
