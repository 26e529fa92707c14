module prbs_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data_word,
  input  logic        prbs15,
  input  logic        clear,
  output logic        locked,
  output logic        word_error,
  output logic [31:0] error_count
);

  localparam logic [6:0] DROP_ERRORS = 7'd16;

  logic [14:0] recent;
  logic [30:0] stream;
  logic [15:0] word_flags;
  logic [15:0] flags;
  logic [4:0]  flag_count;
  logic [4:0]  leaving_count;
  logic [4:0]  leaving_next;
  logic        seed_valid;
  logic [63:0] history;
  logic [6:0]  window;
  wire  [15:0] hits;
  logic [15:0] hits_seen;
  logic        drop;
  logic        prbs15_seen;
  logic [4:0]  errors_seen;
  logic [32:0] count_sum;

  // recent holds the last 15 bits in stream order (bit 14 newest), and the
  // prediction extends it by one word; each part-select XOR covers the bits
  // whose taps are already known
  always_comb begin
    stream = {16'd0, recent};
    if (prbs15) begin
      stream[28:15] = stream[13:0] ^ stream[14:1];
      stream[30:29] = stream[15:14] ^ stream[16:15];
    end else begin
      stream[20:15] = stream[13:8] ^ stream[14:9];
      stream[26:21] = stream[19:14] ^ stream[20:15];
      stream[30:27] = stream[23:20] ^ stream[24:21];
    end
    word_flags = locked ? stream[30:15] ^ data_word : 16'd0;
  end

  assign seed_valid = prbs15 ? |data_word[15:1] : |data_word[15:9];

  // flags wait one word in a register, and the window and the count work
  // on that word. window holds the errors of the four words before it, and
  // bits 0 to j of the oldest of them have slid out by bit j
  genvar j;

  for (j = 0; j < 16; j++) begin : windows
    logic [4:0] arrived;
    logic [4:0] left;

    ones_count arrived_ones (.bits(flags & (16'hffff >> (15 - j))), .count(arrived));
    ones_count left_ones (.bits(history[63:48] & (16'hffff >> (15 - j))), .count(left));

    assign hits[j] = {1'b0, window} + {3'd0, arrived} >= {3'd0, left} + {1'b0, DROP_ERRORS};
  end

  // a full window drops lock one word later, to keep the counting apart
  // from the fan-out of the drop
  assign drop       = |hits_seen;
  assign flag_count = windows[15].arrived;

  // errors of the word that slides out of the window next
  ones_count leaving_ones (.bits(history[47:32]), .count(leaving_next));

  assign count_sum = {1'b0, error_count} + {28'd0, errors_seen};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      recent        <= '0;
      locked        <= 1'b0;
      flags         <= '0;
      hits_seen     <= '0;
      history       <= '0;
      window        <= '0;
      leaving_count <= '0;
      word_error    <= 1'b0;
      errors_seen   <= '0;
      error_count   <= '0;
      prbs15_seen   <= 1'b0;
    end else begin
      prbs15_seen <= prbs15;
      word_error  <= |flags;

      // the count adds each word's errors a word late
      if (clear) begin
        errors_seen <= '0;
        error_count <= '0;
      end else begin
        errors_seen <= flag_count;
        error_count <= count_sum[32] ? 32'hffff_ffff : count_sum[31:0];
      end

      // a drop also discards the words in flight
      if (prbs15 != prbs15_seen || drop) begin
        locked        <= 1'b0;
        flags         <= '0;
        hits_seen     <= '0;
        history       <= '0;
        window        <= '0;
        leaving_count <= '0;
      end else begin
        flags         <= word_flags;
        hits_seen     <= hits;
        history       <= {history[47:0], flags};
        window        <= window + {2'd0, flag_count} - {2'd0, leaving_count};
        leaving_count <= leaving_next;
        if (locked)
          recent <= stream[30:16];
        else if (seed_valid) begin
          recent <= data_word[15:1];
          locked <= 1'b1;
        end
      end
    end

endmodule
