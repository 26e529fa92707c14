`timescale 1ps/1fs

module tb_params;
  import rnm_params::*;

  string path = "tests/cases/model_params.txt";
  string pulse_path;
  int errors;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $error("%s", what);
    end
  endtask

  function automatic bit near(input real value, input real expected);
    return value - expected < 1e-12 && expected - value < 1e-12;
  endfunction

  initial begin
    void'($value$plusargs("rnm_params=%s", path));
    load(path);

    check(loaded && source == path, "loaded flag or source");
    check(pulse_length[channel_index("pulse_02db")] == 240 && pulse_length[channel_index("pulse_11db")] == 1008
          && pulse_length[channel_index("pulse_14db")] == 1360 && pulse_length[channel_index("pulse_17db")] == 1696
          && pulse_length[channel_index("pulse_30db")] == 2832, "pulse lengths");
    check(near(pulse[channel_index("pulse_14db")][0], -1.33162e-08), "first value of pulse_14db");
    check(pulse_length[USER] == 0 && !pulse_loaded, "user slot empty");
    check(near(ctle_a0[5], 0.5) && near(ctle_fz[5], 174.148e6) && near(ctle_fp2[5], 3e9), "ctle code 5");
    check(ctle_fz[0] == ctle_fp1[0], "code 0 is flat");
    check(near(gain_a0, 2.0) && near(gain_fp, 2.5e9) && near(gain_limit, 0.6), "gain record");
    check(near(summer_range, 0.6), "summer_range");
    check(near(tap[10], 0.032) && near(tap[64 + 10], -0.032), "tap sign and magnitude");
    check(near(trim[5], 0.010) && near(trim[32 + 5], -0.010), "trim sign and magnitude");
    check(near(level[127], 0.508), "top level code");
    check(near(clock_to_q, 150e-12), "clock_to_q");

    // a pulse file given here must hold a copy of pulse_14db
    if ($value$plusargs("rnm_pulse=%s", pulse_path)) begin
      load_pulse(pulse_path);
      check(pulse_loaded && pulse_source == pulse_path, "pulse loaded flag or source");
      check(pulse_length[USER] == pulse_length[4], "user pulse length");
      for (int index = 0; index < pulse_length[4]; index++)
        if (pulse[USER][index] != pulse[4][index]) begin
          check(0, $sformatf("user pulse sample %0d", index));
          break;
        end
    end

    if (errors != 0) $fatal(1, "tb_params: %0d checks failed", errors);
    $display("tb_params: PASS");
    $finish;
  end

endmodule
