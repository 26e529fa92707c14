`timescale 1ns / 1ps

module demux_tb;

  localparam int BYTES = 64;

  logic        clk100 = 1'b1;
  logic        rst_n = 1'b0;
  logic [7:0]  rx_data = '0;
  logic [7:0]  rx_err = '0;
  logic [15:0] word;
  logic [15:0] data_word;
  logic [15:0] error_word;
  logic [15:0] prdata;
  logic        pready;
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

  logic [7:0]  sent_data [BYTES];
  logic [7:0]  sent_error [BYTES];
  logic        stream [BYTES * 8];
  int          failures = 0;
  int          checked = 0;
  int          first_word = -1;
  int          byte_index = 0;
  int          seed = 11;

  rx_logic dut (
    .clk100     (clk100),
    .rst_n      (rst_n),
    .rx_data    (rx_data),
    .rx_err     (rx_err),
    .psel       (1'b0),
    .penable    (1'b0),
    .pwrite     (1'b0),
    .paddr      (6'd0),
    .pwdata     (16'd0),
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

  rx_demux demux (
    .clk       (clk100),
    .rst_n     (rst_n),
    .rx_data   (rx_data),
    .rx_err    (rx_err),
    .data_word (data_word),
    .error_word(error_word)
  );

  // clk100 rises at 0 and 10 ns, clk200 rises at 2.5 and 7.5 ns
  always #5 clk100 = ~clk100;

  // the lines change on each rising edge of clk200, midway between clk100 edges
  initial begin
    for (int i = 0; i < BYTES; i++) begin
      sent_data[i]  = $urandom(seed);
      sent_error[i] = $urandom(seed);
      for (int k = 0; k < 8; k++)
        stream[8 * i + k] = sent_data[i][k];
    end
    #2.5;
    forever begin
      rx_data = sent_data[byte_index % BYTES];
      rx_err  = sent_error[byte_index % BYTES];
      byte_index++;
      #5;
    end
  end

  initial begin
    #31 rst_n = 1'b1;
    repeat (4) @(posedge clk100);

    // the byte taken at the falling edge is the older one
    for (int cycle = 0; cycle < 24; cycle++) begin
      @(posedge clk100);
      #1;
      for (int i = 1; i < BYTES; i++)
        if (data_word == {sent_data[i], sent_data[i - 1]} && error_word == {sent_error[i], sent_error[i - 1]}
            && first_word < 0 && i % 2 == 1)
          first_word = i - 1;
      if (first_word >= 0) begin
        if (data_word !== {sent_data[first_word + 1], sent_data[first_word]}
            || error_word !== {sent_error[first_word + 1], sent_error[first_word]}) begin
          $display("FAIL  word %h, error word %h, expected %h and %h", data_word, error_word,
                   {sent_data[first_word + 1], sent_data[first_word]},
                   {sent_error[first_word + 1], sent_error[first_word]});
          failures++;
        end
        if (word !== data_word) begin
          $display("FAIL  rx_logic word %h differs from the demultiplexer's %h", word, data_word);
          failures++;
        end
        for (int k = 0; k < 16; k++)
          if (word[k] !== stream[8 * first_word + k]) begin
            $display("FAIL  word bit %0d is not stream bit %0d", k, 8 * first_word + k);
            failures++;
          end
        checked++;
        first_word += 2;
      end
    end

    if (checked < 16)
      $fatal(1, "only %0d words checked", checked);
    if (failures != 0)
      $fatal(1, "%0d word map checks failed", failures);
    $display("pass  %0d words equal {newer byte, older byte} with bit 0 oldest", checked);
    $finish;
  end

endmodule
