`timescale 1ps/1fs

module tb_lane_modes;
  import rnm_params::*;

  localparam int CYCLES = 44;
  localparam int FIRST_COMPARED = 128;

  logic [15:0] tx_word = 16'd0;
  logic [2:0] ctle_code = 3'd5;
  logic [6:0] dfe_tap = {1'b1, 6'd8};
  logic [6:0] dlev = 7'd90;
  logic [5:0] trim = 6'd0;
  logic cal = 1'b0;
  logic clk100, clk100_waveform;
  logic [7:0] data_sampled, error_sampled, data_waveform, error_waveform;

  rnm_lane #(.PARAMS("tests/cases/model_params.txt"), .MODE("sampled")) sampled (
    .tx_word(tx_word), .ctle_code(ctle_code), .dfe_tap(dfe_tap), .dlev(dlev),
    .trim_d_even(trim), .trim_d_odd(trim), .trim_e_even(trim), .trim_e_odd(trim), .cal(cal),
    .clk100(clk100), .rx_data(data_sampled), .rx_err(error_sampled));

  rnm_lane #(.PARAMS("tests/cases/model_params.txt"), .MODE("waveform")) waveform (
    .tx_word(tx_word), .ctle_code(ctle_code), .dfe_tap(dfe_tap), .dlev(dlev),
    .trim_d_even(trim), .trim_d_odd(trim), .trim_e_even(trim), .trim_e_odd(trim), .cal(cal),
    .clk100(clk100_waveform), .rx_data(data_waveform), .rx_err(error_waveform));

  int errors, cycle, words_compared;
  logic [6:0] prbs = 7'h7f;
  logic [15:0] sent [0:255];
  logic [7:0] older_sampled, older_waveform;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      if (errors <= 10) $error("%s", what);
    end
  endtask

  // PRBS7, x^7 + x^6 + 1, bit 0 of each word first
  // the word that the lane takes at edge c reaches the logic's word at edge c + latency + 2
  always @(posedge clk100) begin
    cycle++;
    sent[cycle] = tx_word;
    for (int position = 0; position < 16; position++) begin
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
      tx_word[position] <= prbs[0];
    end

    if (cycle - sampled.latency - 2 >= 2 && cycle <= CYCLES) begin
      check({data_sampled, older_sampled} === sent[cycle - sampled.latency - 2],
            $sformatf("sampled word %h, sent %h", {data_sampled, older_sampled},
                      sent[cycle - sampled.latency - 2]));
      check({data_waveform, older_waveform} === sent[cycle - sampled.latency - 2],
            $sformatf("waveform word %h, sent %h", {data_waveform, older_waveform},
                      sent[cycle - sampled.latency - 2]));
      words_compared++;
    end
  end

  // the logic's capture, older byte on the falling edge and newer byte on the rising edge
  always @(negedge clk100) begin
    older_sampled = data_sampled;
    older_waveform = data_waveform;
  end

  initial begin
    real difference, worst, square_sum, main_cursor;
    int compared, last_bit, calibrated;

    wait (sampled.ready && waveform.ready);
    check(sampled.latency == waveform.latency, "the two modes differ in latency");
    main_cursor = sampled.cursor[5][1];
    wait (cycle == CYCLES);
    @(negedge clk100);

    // summer outputs at the sampling instants
    last_bit = 16 * (CYCLES - sampled.latency) - 1;
    worst = 0.0;
    square_sum = 0.0;
    for (int index = FIRST_COMPARED; index <= last_bit; index++) begin
      difference = sampled.sample_value[index] - waveform.sample_value[index];
      square_sum += difference ** 2;
      if (difference ** 2 > worst ** 2) worst = difference;
    end
    compared = last_bit - FIRST_COMPARED + 1;
    $display("tb_lane_modes: %0d bits, %0d words, sampled minus waveform %.2f mV worst, %.2f mV rms",
             compared, words_compared, worst * 1e3, $sqrt(square_sum / compared) * 1e3);
    $display("tb_lane_modes: h0 %.1f mV", main_cursor * 1e3);
    check(worst ** 2 < (0.03 * main_cursor) ** 2, "the modes differ by more than 3% of h0");
    check(words_compared >= 35, "too few words compared");

    // with cal set the CTLE input is zero, and the waveform's filters need a few ns to empty
    @(posedge clk100);
    cal <= 1'b1;
    dfe_tap <= 7'd0;
    repeat (sampled.latency + 8) @(posedge clk100);
    calibrated = 0;
    for (int index = 16 * (CYCLES + 4); index < 16 * (cycle - sampled.latency); index++) begin
      check(sampled.sample_value[index] == 0.0, $sformatf("sampled bit %0d with cal set: %g V", index,
                                                          sampled.sample_value[index]));
      check(waveform.sample_value[index] ** 2 < 1e-8, $sformatf("waveform bit %0d with cal set: %g V",
                                                              index, waveform.sample_value[index]));
      calibrated++;
    end
    check(calibrated >= 32, "too few bits checked with cal set");

    if (errors != 0) $fatal(1, "tb_lane_modes: %0d checks failed", errors);
    $display("tb_lane_modes: PASS");
    $finish;
  end

endmodule
