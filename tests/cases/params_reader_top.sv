// Loads a model parameter file and prints what it read.
module params_reader_top;
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "+params=FILE is required");
    rx_params::load(path);
    $display("corner %s front_pulse %0d tap_gm_top %g sa_threshold_21 %g mute_leak %g",
             rx_params::corner, rx_params::front_pulse.size(), rx_params::tap_gm[62],
             rx_params::sa_threshold[21], rx_params::mute_leak);
    $finish;
  end
endmodule
