`timescale 1ps/1fs

module search_monitor;

  localparam logic [2:0] CTLE = 3'd3;

  string path;
  int    file;
  int    pass;

  initial
    if ($value$plusargs("search_log=%s", path)) begin
      file = $fopen(path, "w");
      if (file == 0) $fatal(1, "search_monitor: cannot write %s", path);
      $fwrite(file, "# pass code tap level eye ineligible\n");
    end

  // one row a finished code, under the condition that writes the eye table
  always @(posedge train_tb.logic_dut.clk100)
    if (file != 0 && train_tb.logic_dut.sequencer.state == CTLE
        && train_tb.logic_dut.sequencer.code_finished && !train_tb.logic_dut.sequencer.fail_now
        && !train_tb.logic_dut.sequencer.forced && !train_tb.logic_dut.sequencer.frozen
        && !train_tb.logic_dut.sequencer.restart) begin
      if (train_tb.logic_dut.sequencer.code == 3'd0) pass++;
      $fwrite(file, "%0d %0d %0d %0d %0d %0d\n", pass, train_tb.logic_dut.sequencer.code,
              train_tb.logic_dut.sequencer.code_tap, train_tb.logic_dut.sequencer.code_level,
              train_tb.logic_dut.sequencer.code_eye,
              train_tb.logic_dut.sequencer.code_measured && !train_tb.logic_dut.sequencer.code_eligible);
      $fflush(file);
    end

endmodule
