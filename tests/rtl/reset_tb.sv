`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES   = 20;
  localparam int RUN_CYCLES     = 600;
  localparam int RELEASE_WRITES = 4;
  localparam int WAIT_LIMIT     = 8;
  localparam logic [5:0] WAIT_CYCLES = 6'h02;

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

  logic [6:0]  lfsr = 7'h7f;
  int          unknowns = 0;
  int          samples = 0;
  bit          checking = 1'b0;
  logic [78:0] outputs;
  int          unknowns_seen;
  int          samples_seen;
  int          write_failures = 0;
  int          waits [RELEASE_WRITES];
  logic [15:0] value;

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
    .gain_low   (gain_low),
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

  assign outputs = {prdata, pready, word, ctle_code, gain_low, dfe_tap, dlev, trim_d_even,
                    trim_d_odd, trim_e_even, trim_e_odd, cal, trained, train_fail};

  // every output at every quarter cycle; Icarus 13 gave $isunknown of a
  // 67-bit concatenation as 1 with every bit known, so a reduction is used
  always #2.5
    if (checking) begin
      samples++;
      if ((^outputs) === 1'bx) begin
        unknowns++;
        if (unknowns <= 10) begin
          $display("FAIL  unknown output at %0t ps", $realtime);
          $display("      prdata %h word %h codes %h %b %h %h trims %h %h %h %h flags %b%b%b%b", prdata,
                   word, ctle_code, gain_low, dfe_tap, dlev, trim_d_even, trim_d_odd, trim_e_even,
                   trim_e_odd, pready, cal, trained, train_fail);
        end
      end
    end

  // an APB master that holds the access phase until pready is high at a rising edge. pready
  // and prdata are taken at the falling edge before it, because a read at the rising edge
  // itself races with the registers that change there
  task automatic apb_transfer(input logic write, input logic [5:0] address, input logic [15:0] data,
                              output logic [15:0] read_data, output int wait_states);
    logic ready;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge clk100);
    #1 penable = 1'b1;
    wait_states = 0;
    forever begin
      @(negedge clk100);
      ready = pready;
      read_data = prdata;
      @(posedge clk100);
      if (ready === 1'b1 || wait_states == WAIT_LIMIT) break;
      wait_states++;
    end
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // a write of WAIT_CYCLES whose access phase starts at rising edge k after rst_n rises, then a
  // read of it. the setup phase of the first one lies in reset, and the two synchroniser cycles
  // cost the first two writes 2 and 1 wait states
  task automatic write_after_release(input int edge_number);
    logic [15:0] written;
    logic [15:0] unused;
    int          write_waits;
    int          read_waits;
    int          expected_waits;
    written = 16'd1000 + 16'(edge_number);
    expected_waits = edge_number < 3 ? 3 - edge_number : 0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk100);
    fork
      begin
        @(posedge clk100);
        #3 rst_n = 1'b1;
      end
      begin
        repeat (edge_number - 1) @(posedge clk100);
        #1 apb_transfer(1'b1, WAIT_CYCLES, written, unused, write_waits);
      end
    join
    // Icarus 13 drops an output argument bound to an array element inside a fork
    waits[edge_number - 1] = write_waits;
    apb_transfer(1'b0, WAIT_CYCLES, 16'h0000, value, read_waits);
    if (value !== written || waits[edge_number - 1] != expected_waits || read_waits != 0) begin
      write_failures++;
      $display("FAIL  write at edge %0d after release: WAIT_CYCLES reads %0d of %0d, %0d wait states of %0d",
               edge_number, value, written, waits[edge_number - 1], expected_waits);
    end
  endtask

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

    unknowns_seen = unknowns;
    samples_seen  = samples;
    checking      = 1'b0;

    for (int edge_number = 1; edge_number <= RELEASE_WRITES; edge_number++)
      write_after_release(edge_number);

    if (samples_seen < 4 * (RESET_CYCLES + RUN_CYCLES) - 8)
      $fatal(1, "only %0d samples taken", samples_seen);
    if (unknowns_seen != 0)
      $display("FAIL  %0d of %0d samples had an unknown output", unknowns_seen, samples_seen);
    else
      $display("pass  no unknown output in %0d samples over %0d cycles of reset and %0d after it",
               samples_seen, RESET_CYCLES, RUN_CYCLES);
    if (write_failures == 0)
      $display("pass  writes at edges 1 to %0d after release landed after %0d, %0d, %0d and %0d waits",
               RELEASE_WRITES, waits[0], waits[1], waits[2], waits[3]);
    if (unknowns_seen != 0 || write_failures != 0)
      $fatal(1, "reset_tb: %0d unknown samples, %0d failed writes", unknowns_seen, write_failures);
    $finish;
  end

endmodule
