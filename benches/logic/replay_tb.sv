`timescale 1ps/1fs

module replay_tb;

  logic        clk100 = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  rx_data = 8'd0;
  logic [7:0]  rx_err = 8'd0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;
  logic [15:0] word;
  logic [2:0]  ctle_code;
  logic        gain_low;
  logic [6:0]  dfe_tap;
  logic [6:0]  dlev;
  logic [5:0]  trim_d_even;
  logic [5:0]  trim_d_odd;
  logic [5:0]  trim_e_even;
  logic [5:0]  trim_e_odd;
  logic        cal;
  logic        trained;
  logic        train_fail;

  rx_logic logic_dut (.*);

  string events_path = "replay_events.txt";
  string words_path = "replay_words.txt";
  real release_ps = 0.0;
  int events_file, words_file, line_number, fields, events;
  real event_time;
  logic event_clock;
  logic [7:0] event_data;
  bit finished;
  bit loaded;

  initial begin
    void'($value$plusargs("events=%s", events_path));
    void'($value$plusargs("words=%s", words_path));
    void'($value$plusargs("release_ps=%f", release_ps));
    events_file = $fopen(events_path, "r");
    if (events_file == 0) $fatal(1, "replay_tb: cannot read %s", events_path);
    words_file = $fopen(words_path, "w");
    if (words_file == 0) $fatal(1, "replay_tb: cannot write %s", words_path);
    $fwrite(words_file, "# time_ps word\n");

    while (!$feof(events_file)) begin
      fields = $fscanf(events_file, "%f %b %b\n", event_time, event_clock, event_data);
      line_number++;
      if (fields == -1) break;
      if (fields != 3) $fatal(1, "replay_tb: %s line %0d is garbled", events_path, line_number);
      if (event_time < $realtime) $fatal(1, "replay_tb: %s line %0d goes back in time", events_path, line_number);
      #(event_time - $realtime);
      rx_data = event_data;
      clk100 = event_clock;
      events++;
    end
    $fclose(events_file);
    #5000 finished = 1'b1;
    $fclose(words_file);
    $display("replay_tb: %0d events replayed", events);
    $finish;
  end

  initial begin
    #(release_ps) rst_n = 1'b1;
  end

  // the logic's own reset releases two clk100 edges after rst_n, so words are written only from
  // the first one that the demultiplexer loads after it
  always @(posedge clk100)
    loaded <= logic_dut.reset_n;

  always @(negedge clk100)
    if (loaded && !finished) $fwrite(words_file, "%0d %h\n", $realtime, word);

endmodule
