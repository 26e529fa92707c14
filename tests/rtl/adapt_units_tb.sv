module adapt_units_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              clear = 1'b0;
  logic              enable = 1'b0;
  logic signed [5:0] votes = '0;
  logic [4:0]        cast = '0;
  logic              step_up;
  logic              step_down;
  logic              hold;
  logic              update = 1'b0;
  logic              rose = 1'b0;
  logic              fell = 1'b0;
  logic              settled;
  logic              chained_settled;
  int                failures = 0;
  int                steps;
  int                holds;

  vote_counter counter (
    .clk      (clk),
    .rst_n    (rst_n),
    .clear    (clear),
    .enable   (enable),
    .votes    (votes),
    .cast     (cast),
    .step_up  (step_up),
    .step_down(step_down),
    .hold     (hold)
  );

  dither_monitor monitor (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (clear),
    .update (update),
    .rose   (rose),
    .fell   (fell),
    .settled(settled)
  );

  // the counter's updates feed a monitor of their own, as in eq_adapt
  dither_monitor chained (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (clear),
    .update (step_up || step_down || hold),
    .rose   (step_up),
    .fell   (step_down),
    .settled(chained_settled)
  );

  always #5 clk = ~clk;

  task automatic expect_true(input logic condition, input string name);
    if (condition === 1'b1)
      $display("pass  %s", name);
    else begin
      $display("FAIL  %s", name);
      failures++;
    end
  endtask

  // one word of votes, their sum and how many were cast; the flags are
  // sampled before the edge
  task automatic vote(input int value, input int number, output logic up, output logic down,
                      output logic held);
    @(negedge clk);
    enable = 1'b1;
    votes  = value;
    cast   = number;
    #1;
    up   = step_up;
    down = step_down;
    held = hold;
    @(posedge clk);
    #1 enable = 1'b0;
  endtask

  // one update of the monitored code: +1, -1, or 0 for a hold
  task automatic move(input int direction);
    @(negedge clk);
    update = 1'b1;
    rose   = direction > 0;
    fell   = direction < 0;
    @(negedge clk);
    update = 1'b0;
    rose   = 1'b0;
    fell   = 1'b0;
  endtask

  task automatic stay(input int updates);
    for (int n = 0; n < updates; n++)
      move(0);
  endtask

  task automatic restart_units;
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
  endtask

  logic up;
  logic down;
  logic held;
  logic settled_early;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // vote counter, steps
    steps = 0;
    holds = 0;
    for (int w = 0; w < 3; w++) begin
      vote(5, 5, up, down, held);
      steps += up + down;
      holds += held;
    end
    expect_true(steps == 0 && holds == 0, "15 votes up make no update");
    vote(1, 1, up, down, held);
    expect_true(up && !down && !held, "the 16th vote up steps up");
    vote(15, 15, up, down, held);
    expect_true(!up && !down, "the count restarts from zero after a step");
    vote(-16, 16, up, down, held);
    expect_true(!up && !down, "votes up and down cancel");
    vote(-16, 16, up, down, held);
    expect_true(!up && down && !held, "16 votes down in one word step down");

    // vote counter, holds
    restart_units();
    steps = 0;
    holds = 0;
    for (int n = 0; n < 63; n++) begin
      vote((n % 2 == 0) ? 1 : -1, 1, up, down, held);
      steps += up + down;
      holds += held;
    end
    expect_true(steps == 0 && holds == 0, "63 votes that cancel make no update");
    vote(-1, 1, up, down, held);
    expect_true(!up && !down && held, "the 64th vote without a step holds");
    for (int n = 0; n < 5 * 64; n++) begin
      vote((n % 2 == 0) ? 1 : -1, 1, up, down, held);
      steps += up + down;
      holds += held;
    end
    expect_true(steps == 0 && holds == 5, "alternating votes hold every 64 votes and never step");

    restart_units();
    steps = 0;
    holds = 0;
    for (int w = 0; w < 40; w++) begin
      vote((w % 2 == 0) ? 8 : -8, 8, up, down, held);
      steps += up + down;
      holds += held;
    end
    expect_true(steps == 0 && holds == 5, "words of 8 votes that alternate around zero hold every 8 words");

    restart_units();
    vote(14, 14, up, down, held);
    for (int n = 0; n < 49; n++)
      vote((n % 2 == 0) ? -1 : 1, 1, up, down, held);
    vote(-1, 1, up, down, held);
    expect_true(!up && !down && held, "a count of 13 holds on the 64th vote");
    vote(15, 15, up, down, held);
    expect_true(!up && !down && !held, "the count restarts from zero after a hold");
    vote(1, 1, up, down, held);
    expect_true(up && !held, "and steps on the 16th vote after it");

    restart_units();
    vote(8, 8, up, down, held);
    for (int w = 0; w < 6; w++)
      vote(0, 8, up, down, held);
    vote(8, 8, up, down, held);
    expect_true(up && !held, "a step wins over a hold in the same word");

    restart_units();
    for (int w = 0; w < 5; w++)
      vote(0, 12, up, down, held);
    vote(10, 10, up, down, held);
    expect_true(!up && held, "a word that crosses 64 votes holds");
    vote(15, 15, up, down, held);
    expect_true(!up && !held, "the votes of that word beyond the hold are dropped");

    // dither monitor
    restart_units();
    move(1);
    move(1);
    for (int n = 0; n < 4; n++)
      move(-1);
    for (int n = 0; n < 57; n++)
      move((n % 8 < 4) ? 1 : -1);
    expect_true(!settled, "63 updates within two steps of the start are not yet enough");
    move(0);
    expect_true(settled, "the 64th update within two steps of the start settles");

    restart_units();
    stay(10);
    move(1);
    move(1);
    move(1);
    move(-1);
    move(-1);
    for (int n = 0; n < 4; n++)
      move(1);
    stay(57);
    expect_true(!settled, "a step three codes from the start begins the window again");
    move(0);
    expect_true(settled, "the new window holds the present code as its start");

    restart_units();
    for (int round = 0; round < 8; round++) begin
      for (int n = 0; n < 3; n++) begin
        move(1);
        stay(8);
      end
      for (int n = 0; n < 6; n++) begin
        move(-1);
        stay(8);
      end
      for (int n = 0; n < 3; n++) begin
        move(1);
        stay(8);
      end
    end
    expect_true(!settled, "a code that wanders three steps each way never settles");

    restart_units();
    for (int n = 0; n < 200; n++)
      move(1);
    expect_true(!settled, "a steady ramp never settles");

    restart_units();
    stay(63);
    expect_true(!settled, "63 holds are not yet enough");
    move(0);
    expect_true(settled, "a code that only holds settles on the 64th hold");

    // both units together
    restart_units();
    steps = 0;
    settled_early = 1'b0;
    for (int n = 0; n < 64 * 64 - 1; n++) begin
      vote((n % 2 == 0) ? 1 : -1, 1, up, down, held);
      steps += up + down;
      settled_early |= chained_settled;
    end
    vote(-1, 1, up, down, held);
    @(negedge clk);
    expect_true(steps == 0 && !settled_early && chained_settled,
                "votes that cancel exactly settle the dither test on the 64th hold");

    if (failures != 0)
      $fatal(1, "%0d adaptation unit cases failed", failures);
    $display("adaptation units: every case passed");
    $finish;
  end

endmodule
