module eq_adapt (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       data_word,
  input  logic [15:0]       error_word,
  input  logic              load,
  input  logic signed [6:0] load_tap,
  input  logic [6:0]        load_level,
  input  logic              adapt,
  input  logic              rundown,
  output logic signed [6:0] tap,
  output logic [6:0]        level,
  output logic              settled
);

  localparam logic signed [6:0] TAP_LIMIT = 7'sd63;
  localparam logic [6:0]        LEVEL_TOP = 7'd127;

  logic                     last_bit;
  logic signed [5:0]        word_tap_votes;
  logic signed [5:0]        word_level_votes;
  logic [4:0]               word_ones_above;
  logic [4:0]               word_ones_below;
  logic signed [5:0]        tap_votes;
  logic signed [5:0]        level_votes;
  logic [4:0]               word_cast;
  logic [4:0]               cast;
  logic                     tap_up;
  logic                     tap_down;
  logic                     level_up;
  logic                     level_down;
  logic                     tap_hold;
  logic                     level_hold;
  logic                     tap_raise;
  logic                     tap_lower;
  logic                     level_raise;
  logic                     level_lower;
  logic signed [6:0]        tap_next;
  logic [6:0]               level_next;
  logic                     tap_updated;
  logic                     tap_rose;
  logic                     tap_fell;
  logic                     level_updated;
  logic                     level_rose;
  logic                     level_fell;
  logic                     tap_settled;
  logic                     level_settled;
  logic [7:0]               fraction;
  logic signed [13:0]       word_fine_step;
  logic signed [13:0]       fine_step;
  logic signed [16:0]       fine_sum;
  logic [14:0]              fine_next;

  sign_votes votes (
    .data_word  (data_word),
    .error_word (error_word),
    .last_bit   (last_bit),
    .tap_votes  (word_tap_votes),
    .level_votes(word_level_votes),
    .ones_above (word_ones_above),
    .ones_below (word_ones_below)
  );

  // every one in the word casts one tap vote and one level vote
  assign word_cast = word_ones_above + word_ones_below;

  // run-down step in 1/256 of a code, up 1 for a one above the level and
  // down 255 for a one below it. All ones of a word see the same level, so
  // a word moves the level down by one code at most; several ones below in
  // one word would otherwise throw it far under a tight cloud of ones
  always_comb begin
    if (word_ones_below == 5'd0)
      word_fine_step = {9'd0, word_ones_above};
    else if (word_ones_below == 5'd1)
      word_fine_step = $signed({9'd0, word_ones_above}) - 14'sd255;
    else
      word_fine_step = -14'sd256;
  end

  // votes wait one word in a register to keep the counting off the path
  // into the codes; the settle words after a code change cover the delay
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_bit    <= 1'b0;
      tap_votes   <= '0;
      level_votes <= '0;
      cast        <= '0;
      fine_step   <= '0;
    end else begin
      last_bit    <= data_word[15];
      tap_votes   <= word_tap_votes;
      level_votes <= word_level_votes;
      cast        <= word_cast;
      fine_step   <= word_fine_step;
    end

  vote_counter tap_counter (
    .clk      (clk),
    .rst_n    (rst_n),
    .clear    (load),
    .enable   (adapt),
    .votes    (tap_votes),
    .cast     (cast),
    .step_up  (tap_up),
    .step_down(tap_down),
    .hold     (tap_hold)
  );

  vote_counter level_counter (
    .clk      (clk),
    .rst_n    (rst_n),
    .clear    (load),
    .enable   (adapt),
    .votes    (level_votes),
    .cast     (cast),
    .step_up  (level_up),
    .step_down(level_down),
    .hold     (level_hold)
  );

  // code steps, held at the ends of their range
  always_comb begin
    tap_raise   = tap_up && tap < TAP_LIMIT;
    tap_lower   = tap_down && tap > -TAP_LIMIT;
    level_raise = level_up && level < LEVEL_TOP;
    level_lower = level_down && level > 7'd0;
    tap_next    = tap_raise ? tap + 7'sd1 : tap_lower ? tap - 7'sd1 : tap;
    level_next  = level_raise ? level + 7'd1 : level_lower ? level - 7'd1 : level;
  end

  always_comb begin
    fine_sum = $signed({2'b00, level, fraction}) + fine_step;
    if (fine_sum < 0)
      fine_next = '0;
    else if (fine_sum > 17'sh7fff)
      fine_next = 15'h7fff;
    else
      fine_next = fine_sum[14:0];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tap      <= '0;
      level    <= '0;
      fraction <= '0;
    end else begin
      if (load) begin
        tap      <= load_tap;
        level    <= load_level;
        fraction <= '0;
      end else if (rundown) begin
        level    <= fine_next[14:8];
        fraction <= fine_next[7:0];
      end else begin
        fraction <= '0;
        if (adapt) begin
          tap   <= tap_next;
          level <= level_next;
        end
      end
    end

  // the dither test sees each update a word late. A hold counts as an
  // update, so a settled code whose votes cancel still passes, and so does a
  // step held at a range end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tap_updated   <= 1'b0;
      tap_rose      <= 1'b0;
      tap_fell      <= 1'b0;
      level_updated <= 1'b0;
      level_rose    <= 1'b0;
      level_fell    <= 1'b0;
    end else begin
      tap_updated   <= !load && adapt && (tap_up || tap_down || tap_hold);
      tap_rose      <= tap_raise;
      tap_fell      <= tap_lower;
      level_updated <= !load && adapt && (level_up || level_down || level_hold);
      level_rose    <= level_raise;
      level_fell    <= level_lower;
    end

  dither_monitor tap_monitor (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (load),
    .update (tap_updated),
    .rose   (tap_rose),
    .fell   (tap_fell),
    .settled(tap_settled)
  );

  dither_monitor level_monitor (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (load),
    .update (level_updated),
    .rose   (level_rose),
    .fell   (level_fell),
    .settled(level_settled)
  );

  assign settled = tap_settled && level_settled;

endmodule
