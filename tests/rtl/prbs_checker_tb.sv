module prbs_checker_tb;

  // four periods of 127 words, so the stream wraps without a seam
  localparam int WORDS7  = 508;
  localparam int WORDS15 = 2200;

  localparam int ZEROS    = 0;
  localparam int PRBS7    = 1;
  localparam int PRBS15   = 2;
  localparam int INVERTED = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] data_word = '0;
  logic        prbs15 = 1'b0;
  logic        clear = 1'b0;
  logic        locked;
  logic        word_error;
  logic [31:0] error_count;

  logic [15:0] stream7 [WORDS7];
  logic [15:0] stream15 [WORDS15];
  string       path7;
  string       path15;
  int          failures = 0;
  int          source = ZEROS;
  int          position = 0;
  logic        seen_lock;
  int          clean_run;
  int          longest_run;
  logic [31:0] count_before;

  prbs_checker dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .data_word  (data_word),
    .prbs15     (prbs15),
    .clear      (clear),
    .locked     (locked),
    .word_error (word_error),
    .error_count(error_count)
  );

  always #5 clk = ~clk;

  task automatic expect_true(input logic condition, input string name);
    if (condition === 1'b1)
      $display("pass  %s", name);
    else begin
      $display("FAIL  %s (locked %b, errors %0d)", name, locked, error_count);
      failures++;
    end
  endtask

  // the next word of the present source, changed on the falling edge
  task automatic send(input logic [15:0] flip);
    logic [15:0] value;
    case (source)
      PRBS7:    value = stream7[position % WORDS7];
      PRBS15:   value = stream15[position % WORDS15];
      INVERTED: value = ~stream7[position % WORDS7];
      default:  value = 16'h0000;
    endcase
    @(negedge clk);
    data_word = value ^ flip;
    position++;
  endtask

  task automatic send_clean(input int count);
    repeat (count) send(16'h0000);
  endtask

  task automatic start(input int kind);
    source = kind;
    position = 0;
  endtask

  // the checker drops lock and counts the errors of a word on the third
  // rising edge after taking it, so two more clean words go out before a
  // result is read
  task automatic settle;
    send_clean(2);
    #6;
  endtask

  task automatic clear_count;
    clear = 1'b1;
    send_clean(1);
    clear = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("prbs7=%s", path7) || !$value$plusargs("prbs15=%s", path15))
      $fatal(1, "give +prbs7=FILE and +prbs15=FILE");
    $readmemh(path7, stream7);
    $readmemh(path15, stream15);
    if ($isunknown(stream7[WORDS7 - 1]) || $isunknown(stream15[WORDS15 - 1]))
      $fatal(1, "vector files are short");

    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // all zeros never seeds
    start(ZEROS);
    seen_lock = 1'b0;
    for (int w = 0; w < 200; w++) begin
      send_clean(1);
      seen_lock |= locked;
    end
    expect_true(!seen_lock && error_count == 0, "prbs7 all zeros never locks");
    prbs15 = 1'b1;
    for (int w = 0; w < 200; w++) begin
      send_clean(1);
      seen_lock |= locked;
    end
    expect_true(!seen_lock && error_count == 0, "prbs15 all zeros never locks");

    // PRBS15 lock, then more than one period with no error
    start(PRBS15);
    send_clean(WORDS15 - 2);
    settle();
    expect_true(locked && error_count == 0, "prbs15 locks with no error over 35200 bits");

    // PRBS7 after a change of polynomial
    prbs15 = 1'b0;
    start(PRBS7);
    send_clean(1);
    settle();
    expect_true(locked, "prbs7 locks within two words");
    send_clean(300);
    settle();
    expect_true(locked && error_count == 0, "prbs7 runs 4800 bits with no error");

    // one flipped bit counts once
    count_before = error_count;
    send(16'h0020);
    send_clean(40);
    settle();
    expect_true(locked && error_count == count_before + 1, "one flipped bit counts exactly once");

    // a flip among the last seven bits of a word would also reach the
    // prediction of the next word in a self-synchronised checker
    count_before = error_count;
    send(16'h4000);
    send_clean(40);
    settle();
    expect_true(locked && error_count == count_before + 1, "one flipped bit late in a word counts once");

    // fifteen errors within 64 bits keep lock
    count_before = error_count;
    send(16'h5555);
    send(16'h007f);
    send_clean(40);
    settle();
    expect_true(locked && error_count == count_before + 15, "fifteen errors in 64 bits keep lock");

    // sixteen errors within 64 bits that straddle word boundaries drop lock:
    // bits 8 to 15 of one word and bits 0 to 7 of the fourth word after it
    count_before = error_count;
    send(16'hff00);
    send_clean(3);
    send(16'h00ff);
    settle();
    expect_true(!locked && error_count == count_before + 16, "sixteen errors in 64 unaligned bits drop lock");
    send_clean(1);
    settle();
    expect_true(locked, "lock returns after a drop");

    // the same sixteen errors spread over 65 bits keep lock
    send_clean(20);
    count_before = error_count;
    send(16'hff00);
    send_clean(3);
    send(16'h01fe);
    send_clean(20);
    settle();
    expect_true(locked && error_count == count_before + 16, "sixteen errors over 65 bits keep lock");

    // an inverted stream never holds lock for four clean words
    start(INVERTED);
    longest_run = 0;
    clean_run = 0;
    for (int w = 0; w < 200; w++) begin
      send_clean(1);
      #6;
      clean_run = (locked && !word_error) ? clean_run + 1 : 0;
      if (clean_run > longest_run) longest_run = clean_run;
    end
    expect_true(longest_run < 4, "an inverted prbs7 stream never runs clean");

    // PRBS7 checked as PRBS15 never runs clean
    prbs15 = 1'b1;
    start(PRBS7);
    longest_run = 0;
    clean_run = 0;
    for (int w = 0; w < 200; w++) begin
      send_clean(1);
      #6;
      clean_run = (locked && !word_error) ? clean_run + 1 : 0;
      if (clean_run > longest_run) longest_run = clean_run;
    end
    expect_true(longest_run < 4, "prbs7 checked as prbs15 never runs clean");
    prbs15 = 1'b0;

    // clear, then saturation at the top of the count
    start(PRBS7);
    send_clean(8);
    clear_count();
    settle();
    expect_true(locked && error_count == 0, "clear empties the count");
    force dut.error_count = 32'hffff_fffd;
    send_clean(1);
    release dut.error_count;
    send(16'h000f);
    send_clean(4);
    settle();
    expect_true(error_count == 32'hffff_ffff, "count saturates at 2^32 - 1");

    if (failures != 0)
      $fatal(1, "%0d prbs checker cases failed", failures);
    $display("prbs checker: every case passed");
    $finish;
  end

endmodule
