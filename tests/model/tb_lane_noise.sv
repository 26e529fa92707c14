`timescale 1ps/1fs

module tb_lane_noise;
  import rnm_params::*;

  logic [15:0] tx_word = 16'd0;
  logic [15:0] pattern = 16'h5555;
  logic [2:0] ctle_code = 3'd5;
  logic cal = 1'b0;
  logic clk100;
  logic [7:0] rx_data, rx_err;

  rnm_lane #(.PARAMS("tests/cases/model_params.txt")) lane (
    .tx_word(tx_word), .ctle_code(ctle_code), .dfe_tap(7'd0), .dlev(7'd0), .trim_d_even(6'd0),
    .trim_d_odd(6'd0), .trim_e_even(6'd0), .trim_e_odd(6'd0), .cal(cal), .clk100(clk100),
    .rx_data(rx_data), .rx_err(rx_err));

  int cycles = 1000;
  int code = 5;
  int edges, bits;
  int data_ones [0:1];
  int error_ones [0:1];
  int data_without_error [0:1];

  always @(posedge clk100) tx_word <= pattern;

  // each byte is read once, the older one at the falling edge and the newer at the rising edge
  always @(clk100) begin
    edges++;
    if (edges > 2 * (lane.latency + 4)) begin
      for (int pair = 0; pair < 4; pair++)
        for (int half = 0; half < 2; half++) begin
          data_ones[half] += rx_data[2 * pair + half];
          error_ones[half] += rx_err[2 * pair + half];
          data_without_error[half] += rx_data[2 * pair + half] && !rx_err[2 * pair + half];
        end
      bits += 4;
    end
  end

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("pattern=%h", pattern));
    void'($value$plusargs("code=%d", code));
    ctle_code = code;
    cal = $test$plusargs("cal");
    wait (edges >= 2 * cycles);
    $display("tb_lane_noise: %0d bits a half", bits);
    $display("tb_lane_noise: data ones %0d %0d, error ones %0d %0d, data one with error zero %0d %0d",
             data_ones[0], data_ones[1], error_ones[0], error_ones[1], data_without_error[0],
             data_without_error[1]);
    if (bits == 0) $fatal(1, "tb_lane_noise: FAIL, no bits counted");
    $display("tb_lane_noise: PASS");
    $finish;
  end

endmodule
