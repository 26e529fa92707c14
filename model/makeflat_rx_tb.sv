`timescale 1ps/1fs

module makeflat_rx_tb #(
  parameter CORNER = "tt",
  parameter CHANNEL = "pulse_14db"
);

  localparam logic [5:0] STATUS      = 6'h01;
  localparam logic [5:0] CODES       = 6'h10;
  localparam logic [5:0] LEVEL       = 6'h11;
  localparam logic [5:0] TRIM_D      = 6'h12;
  localparam logic [5:0] TRIM_E      = 6'h13;
  localparam logic [5:0] ERRORS_LOW  = 6'h14;
  localparam logic [5:0] ERRORS_HIGH = 6'h15;

  // every training with the default registers ends within 921 us of reset
  localparam real TRAIN_LIMIT_PS = 1e9;
  localparam int CHECK_WORDS = 8192;

  logic        pad_p = 1'b0;
  logic        pad_n = 1'b1;
  logic        ck_p = 1'b0;
  logic        ck_n;
  real         ibias = 100e-6;
  real         vdd = 1.8;
  logic        clk100;
  logic        rst_n = 1'b0;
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

  makeflat_rx #(.CORNER(CORNER), .CHANNEL(CHANNEL)) dut (.*);

  // 800 MHz clocks

  assign ck_n = ~ck_p;

  always #625 ck_p = ~ck_p;

  // PRBS7 transmitter, x^7 + x^6 + 1, one bit on each edge of ck_p

  logic [6:0] generator = 7'h7f;

  always @(ck_p) begin
    generator = {generator[5:0], generator[6] ^ generator[5]};
    pad_p <= generator[0];
    pad_n <= ~generator[0];
  end

  // APB

  task automatic apb_read(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk100);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(negedge clk100);
    penable = 1'b1;
    #1 value = prdata;
    @(negedge clk100);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // the two halves are live, so the high half is read on both sides of the low one
  task automatic read_errors(output logic [31:0] count);
    logic [15:0] high, low, high_again;
    apb_read(ERRORS_HIGH, high);
    apb_read(ERRORS_LOW, low);
    apb_read(ERRORS_HIGH, high_again);
    if (high !== high_again) apb_read(ERRORS_LOW, low);
    count = {high_again, low};
  endtask

  function automatic int signed_code(input logic [6:0] code, input int width);
    int magnitude = code & ((1 << (width - 1)) - 1);
    return code[width - 1] ? -magnitude : magnitude;
  endfunction

  // training and check

  realtime release_time, train_time;
  logic [15:0] status, codes, level, trim_d, trim_e, final_status;
  logic [31:0] errors_trained, errors_after;
  string problems;

  initial begin
    repeat (4) @(negedge clk100);
    rst_n = 1'b1;
    release_time = $realtime;

    // a model assertion ends the run early, because its results no longer stand for the lane
    fork
      wait (trained === 1'b1 || train_fail === 1'b1);
      wait (rnm_params::failures != 0);
      #(TRAIN_LIMIT_PS);
    join_any
    disable fork;
    train_time = $realtime - release_time;

    apb_read(STATUS, status);
    apb_read(CODES, codes);
    apb_read(LEVEL, level);
    apb_read(TRIM_D, trim_d);
    apb_read(TRIM_E, trim_e);
    read_errors(errors_trained);

    if (trained === 1'b1 && train_fail === 1'b0 && rnm_params::failures == 0) begin
      repeat (CHECK_WORDS) @(posedge clk100);
      read_errors(errors_after);
      apb_read(STATUS, final_status);
    end

    if (dut.lane.pulse_path != "")
      $display("makeflat_rx_tb: %s, %s from %s", dut.lane.params_path, dut.lane.channel_name,
               dut.lane.pulse_path);
    else
      $display("makeflat_rx_tb: %s, %s", dut.lane.params_path, dut.lane.channel_name);
    $display("makeflat_rx_tb: trained %b, train_fail %b, %.2f us after reset release", trained, train_fail,
             train_time * 1e-6);
    $display("makeflat_rx_tb: ctle_code %0d, gain_low %0d, dfe_tap %0d, dlev %0d, best inner eye %0d",
             codes[2:0], codes[7], signed_code(codes[14:8], 7), level[6:0], level[14:8]);
    $display("makeflat_rx_tb: trims d_even %0d, d_odd %0d, e_even %0d, e_odd %0d",
             signed_code(trim_d[5:0], 6), signed_code(trim_d[13:8], 6), signed_code(trim_e[5:0], 6),
             signed_code(trim_e[13:8], 6));

    problems = "";
    if (trained !== 1'b1 || status[0] !== 1'b1) problems = {problems, " not trained,"};
    if (train_fail !== 1'b0 || status[1] !== 1'b0)
      problems = {problems, $sformatf(" train_fail set (cause %0d),", status[10:8])};

    if (problems == "" && rnm_params::failures == 0) begin
      $display("makeflat_rx_tb: %0d PRBS7 errors at the end of training, %0d after %0d more words (%0d bits)",
               errors_trained, errors_after, CHECK_WORDS, 16 * CHECK_WORDS);
      if (errors_trained !== 32'd0 || errors_after !== 32'd0) problems = {problems, " PRBS errors,"};
      if (final_status[2] !== 1'b1) problems = {problems, " no PRBS lock at the end,"};
    end else begin
      $display("makeflat_rx_tb: %0d PRBS7 errors at the end of training, no further words checked",
               errors_trained);
    end

    if (rnm_params::failures != 0)
      problems = {problems, $sformatf(" %0d model assertion failures,", rnm_params::failures)};
    if (problems != "") $fatal(1, "makeflat_rx_tb: FAIL,%s", problems.substr(0, problems.len() - 2));
    $display("makeflat_rx_tb: PASS");
    $finish;
  end

endmodule
