`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 20;
  localparam int RUN_CYCLES   = 600;

  logic        clk100 = 1'b1;
  logic        rst_n = 1'b1;
  logic [7:0]  rx_data = 8'h00;
  logic [7:0]  rx_err = 8'h00;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;
  logic [15:0] word;
  logic [2:0]  ctle_code;
  logic [6:0]  dfe_tap;
  logic [6:0]  dlev;
  logic [5:0]  trim_d_even;
  logic [5:0]  trim_d_odd;
  logic [5:0]  trim_e_even;
  logic [5:0]  trim_e_odd;
  logic        cal;
  logic        trained;
  logic        train_fail;

  logic [6:0]  lfsr = 7'h7f;
  int          unknowns = 0;
  int          samples = 0;
  bit          checking = 1'b0;
  logic [77:0] outputs;

  rx_logic dut (
    .clk100     (clk100),
    .rst_n      (rst_n),
    .rx_data    (rx_data),
    .rx_err     (rx_err),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .word       (word),
    .ctle_code  (ctle_code),
    .dfe_tap    (dfe_tap),
    .dlev       (dlev),
    .trim_d_even(trim_d_even),
    .trim_d_odd (trim_d_odd),
    .trim_e_even(trim_e_even),
    .trim_e_odd (trim_e_odd),
    .cal        (cal),
    .trained    (trained),
    .train_fail (train_fail)
  );

  always #5 clk100 = ~clk100;

  // a PRBS7 byte on each rising edge of clk200, midway between clk100 edges
  initial begin
    #2.5;
    forever begin
      for (int k = 0; k < 8; k++) begin
        lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        rx_data[k] = lfsr[0];
      end
      rx_err = rx_data ^ 8'h5a;
      #5;
    end
  end

  assign outputs = {prdata, pready, word, ctle_code, dfe_tap, dlev, trim_d_even, trim_d_odd,
                    trim_e_even, trim_e_odd, cal, trained, train_fail};

  // every output at every quarter cycle; Icarus 13 gave $isunknown of a
  // 67-bit concatenation as 1 with every bit known, so a reduction is used
  always #2.5
    if (checking) begin
      samples++;
      if ((^outputs) === 1'bx) begin
        unknowns++;
        if (unknowns <= 10) begin
          $display("FAIL  unknown output at %0t ps", $realtime);
          $display("      prdata %h word %h codes %h %h %h trims %h %h %h %h flags %b%b%b%b", prdata,
                   word, ctle_code, dfe_tap, dlev, trim_d_even, trim_d_odd, trim_e_even, trim_e_odd,
                   pready, cal, trained, train_fail);
        end
      end
    end

  initial begin
    // a real falling edge of rst_n, then checks from the next instant on
    #1 rst_n = 1'b0;
    #0.5 checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk100);
    #3 rst_n = 1'b1;

    // read every register number, one APB transfer after another
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge clk100);
      paddr   = cycle[7:2];
      psel    = cycle[1] | cycle[0];
      penable = cycle[0];
      pwrite  = 1'b0;
      pwdata  = 16'h0000;
    end

    if (samples < 4 * (RESET_CYCLES + RUN_CYCLES) - 8)
      $fatal(1, "only %0d samples taken", samples);
    if (unknowns != 0)
      $fatal(1, "%0d of %0d samples had an unknown output", unknowns, samples);
    $display("pass  no unknown output in %0d samples over %0d cycles of reset and %0d after it",
             samples, RESET_CYCLES, RUN_CYCLES);
    $finish;
  end

endmodule
