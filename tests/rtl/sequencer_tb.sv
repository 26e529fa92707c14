`timescale 1ns / 1ps

module sequencer_tb;

  localparam real TRIM_MV  = 2.0;
  localparam real TAP_MV   = 3.2;
  localparam real LEVEL_MV = 4.0;
  localparam real LOW_GAIN = 0.5;
  localparam int  ONE_MS   = 100000;

  localparam logic [5:0] CTRL         = 6'h00;
  localparam logic [5:0] STATUS       = 6'h01;
  localparam logic [5:0] WAIT_CYCLES  = 6'h02;
  localparam logic [5:0] FORCE_CTLE   = 6'h08;
  localparam logic [5:0] FORCE_TAP    = 6'h09;
  localparam logic [5:0] FORCE_LEVEL  = 6'h0a;
  localparam logic [5:0] FORCE_TRIM_D = 6'h0b;
  localparam logic [5:0] FORCE_TRIM_E = 6'h0c;
  localparam logic [5:0] TAP_RATIO    = 6'h0d;
  localparam logic [5:0] GAIN         = 6'h0e;
  localparam logic [5:0] MIN_EYE      = 6'h07;
  localparam logic [5:0] TIMEOUT_CTLE = 6'h04;
  localparam logic [5:0] CODES        = 6'h10;
  localparam logic [5:0] LEVEL        = 6'h11;
  localparam logic [5:0] ERRORS_LOW   = 6'h14;
  localparam logic [5:0] EYE_CODE     = 6'h16;

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] WAIT    = 3'd1;
  localparam logic [2:0] OFFSET  = 3'd2;
  localparam logic [2:0] CTLE    = 3'd3;
  localparam logic [2:0] OFFSET2 = 3'd4;
  localparam logic [2:0] LMS     = 3'd5;
  localparam logic [2:0] CHECK   = 3'd6;
  localparam logic [2:0] DONE    = 3'd7;

  logic        clk100 = 1'b1;
  logic        rst_n = 1'b1;
  logic [7:0]  rx_data = '0;
  logic [7:0]  rx_err = '0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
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

  // an ideal front end in place of the real-number model: a PRBS7 source,
  // a fixed pulse for each CTLE code, triangular noise and four slicers
  // with fixed offsets
  real         main_cursor [8];
  real         post_cursor [8];
  real         second_cursor [8];
  real         noise_mv;
  real         offset_mv [4];

  logic [6:0]  source = 7'h7f;
  int          noise_seed = 5;
  bit          inject_errors = 1'b0;
  int          bytes_sent = 0;
  real         previous_symbol;
  real         older_symbol;
  logic        last_decision;

  task automatic set_post_cursor(input real value);
    for (int code = 0; code < 8; code++)
      post_cursor[code] = value;
  endtask

  function automatic real tap_mv(input logic [6:0] code);
    return (code[6] ? -1.0 : 1.0) * code[5:0] * TAP_MV;
  endfunction

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic real uniform;
    return $dist_uniform(noise_seed, -500, 500) / 1000.0;
  endfunction

  task automatic next_byte;
    real  symbol;
    real  sample;
    real  threshold;
    logic data_bit;
    int   slicer;
    for (int k = 0; k < 8; k++) begin
      source  = {source[5:0], source[6] ^ source[5]};
      symbol  = source[0] ? 1.0 : -1.0;
      sample  = noise_mv * (uniform() + uniform());
      if (!cal)
        sample += (gain_low ? LOW_GAIN : 1.0)
                  * (main_cursor[ctle_code] * symbol + post_cursor[ctle_code] * previous_symbol
                     + second_cursor[ctle_code] * older_symbol);
      sample -= tap_mv(dfe_tap) * (last_decision ? 1.0 : -1.0);
      slicer = k % 2;
      threshold = offset_mv[slicer] + TRIM_MV * signed_code(slicer == 0 ? trim_d_even : trim_d_odd);
      data_bit = sample > threshold;
      threshold = offset_mv[2 + slicer] + TRIM_MV * signed_code(slicer == 0 ? trim_e_even : trim_e_odd)
                  + LEVEL_MV * dlev;
      rx_err[k]  = sample > threshold;
      rx_data[k] = data_bit;
      last_decision   = data_bit;
      older_symbol    = previous_symbol;
      previous_symbol = symbol;
    end
    // one wrong data bit in every fourth byte, after the decision feedback
    bytes_sent++;
    if (inject_errors && bytes_sent % 4 == 0)
      rx_data[0] = ~rx_data[0];
  endtask

  initial begin
    previous_symbol = 1.0;
    older_symbol    = 1.0;
    last_decision   = 1'b1;
    #2.5;
    forever begin
      next_byte();
      #5;
    end
  end

  // state changes, counted in clk100 cycles
  int         cycle = 0;
  int         entered = 0;
  logic [2:0] state_seen = IDLE;
  bit         show_states = 1'b1;
  string      state_names [8] = '{"IDLE", "WAIT", "OFFSET", "CTLE", "OFFSET2", "LMS", "CHECK", "DONE"};

  int         lms_entered = 0;
  int         lms_cycles = 0;
  int         lms_moves = 0;
  logic [6:0] last_tap = '0;
  logic [6:0] last_level = '0;

  int         gain_rises = 0;
  int         gain_falls_in_ctle = 0;
  int         rises_off_code_0 = 0;
  logic       last_gain = 1'b0;

  int         first_trims [4];
  int         second_trims [4];
  int         cal_violations = 0;

  int         ctle_passes = 0;
  int         starts_frozen = 0;
  int         starts_running = 0;
  bit         watch_held = 1'b0;
  logic [41:0] held_outputs;
  int         held_changes = 0;

  function automatic logic [41:0] outputs_now;
    return {cal, gain_low, ctle_code, dfe_tap, dlev, trim_d_even, trim_d_odd, trim_e_even, trim_e_odd};
  endfunction

  always @(posedge clk100) begin
    cycle++;
    if (cal === 1'b1 && (dfe_tap != 7'd0 || dlev != 7'd0))
      cal_violations++;
    // code steps while LMS adapts, after its load
    if (dut.sequencer.state == LMS && dut.sequencer.phase == 2'd1
        && (dfe_tap != last_tap || dlev != last_level))
      lms_moves++;
    if (dut.sequencer.state == CTLE && dut.sequencer.code_finished && dut.sequencer.pass_ends
        && !dut.sequencer.fail_now && !dut.sequencer.frozen && !dut.sequencer.forced
        && !dut.sequencer.restart)
      ctle_passes++;
    if (dut.sequencer.search.start === 1'b1) begin
      if (dut.sequencer.frozen)
        starts_frozen++;
      else
        starts_running++;
    end
    if (watch_held && outputs_now() !== held_outputs)
      held_changes++;
    if (gain_low && !last_gain) begin
      gain_rises++;
      if (dut.sequencer.state != CTLE || ctle_code != 3'd0)
        rises_off_code_0++;
    end
    if (!gain_low && last_gain && dut.sequencer.state == CTLE)
      gain_falls_in_ctle++;
    last_gain  = gain_low;
    last_tap   = dfe_tap;
    last_level = dlev;
    if (dut.sequencer.state !== state_seen) begin
      if (state_seen == OFFSET)
        first_trims = '{signed_code(trim_d_even), signed_code(trim_d_odd), signed_code(trim_e_even),
                        signed_code(trim_e_odd)};
      if (state_seen == LMS)
        lms_cycles = cycle - entered;
      if (dut.sequencer.state == LMS)
        lms_moves = 0;
      if (state_seen == OFFSET2)
        second_trims = '{signed_code(trim_d_even), signed_code(trim_d_odd), signed_code(trim_e_even),
                         signed_code(trim_e_odd)};
      if (show_states)
        $display("      %-7s %6d cycles, entered at %6d", state_names[state_seen], cycle - entered, entered);
      state_seen = dut.sequencer.state;
      entered = cycle;
    end
  end

  // register access
  task automatic apb_write(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk100);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = value;
    @(negedge clk100);
    penable = 1'b1;
    @(negedge clk100);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk100);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(negedge clk100);
    penable = 1'b1;
    #1 value = prdata;
    @(negedge clk100);
    psel = 1'b0; penable = 1'b0;
  endtask

  int failures = 0;

  task automatic expect_true(input logic condition, input string name);
    if (condition === 1'b1)
      $display("pass  %s", name);
    else begin
      $display("FAIL  %s", name);
      failures++;
    end
  endtask

  // the flags clear one word after the write
  task automatic restart(input logic [15:0] control);
    apb_write(CTRL, control | 16'h0004);
    repeat (2) @(posedge clk100);
  endtask

  task automatic wait_flags(input int limit, output int cycles);
    int start;
    start = cycle;
    while (!trained && !train_fail && cycle - start < limit)
      @(posedge clk100);
    cycles = cycle - start;
  endtask

  task automatic wait_state(input logic [2:0] target, input int limit);
    int start;
    start = cycle;
    while (dut.sequencer.state !== target && cycle - start < limit)
      @(posedge clk100);
  endtask

  function automatic int expected_trim(input real offset);
    return $ceil(-offset / TRIM_MV);
  endfunction

  function automatic logic near(input int value, input int target, input int tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  logic [15:0] value;
  logic [6:0]  held_codes [3];
  logic [23:0] held_trims;
  logic [2:0]  held_state;
  int          cycles;
  int          eyes [8];
  logic [7:0]  marks;

  task automatic read_eyes();
    for (int code = 0; code < 8; code++) begin
      apb_write(EYE_CODE, code);
      apb_read(EYE_CODE, value);
      eyes[code]  = value[14:8];
      marks[code] = value[15];
    end
  endtask

  // the channel of the first case, trained again after a short wait
  task automatic train_again();
    for (int code = 0; code < 8; code++) begin
      main_cursor[code]   = 320.0 - 4.0 * code;
      second_cursor[code] = 20.0 * (code - 5);
    end
    set_post_cursor(-30.0);
    noise_mv = 24.0;
    apb_write(WAIT_CYCLES, 16'd100);
    restart(16'h0000);
    wait_flags(ONE_MS, cycles);
  endtask

  // a restart is the one write that clears the error count without training,
  // which is how a count on held codes is started
  task automatic frozen_restart_case();
    logic [15:0] before_restart;
    logic [15:0] first_count;
    logic [15:0] second_count;
    int          restart_cycle;
    int          first_cycle;
    int          second_cycle;
    $display("a restart in frozen mode clears the error count once, and errors count again");
    train_again();
    apb_write(CTRL, 16'h0002);
    inject_errors = 1'b1;
    repeat (1000) @(posedge clk100);
    apb_read(ERRORS_LOW, before_restart);
    restart_cycle = cycle;
    restart(16'h0002);
    repeat (1000) @(posedge clk100);
    apb_read(ERRORS_LOW, first_count);
    first_cycle = cycle;
    repeat (1000) @(posedge clk100);
    apb_read(ERRORS_LOW, second_count);
    second_cycle = cycle;
    apb_read(STATUS, value);
    inject_errors = 1'b0;
    $display("      %0d errors frozen in DONE, then %0d after %0d cycles and %0d after %0d more",
             before_restart, first_count, first_cycle - restart_cycle, second_count,
             second_cycle - first_cycle);
    expect_true(before_restart > 400 && value[6:4] == WAIT && value[2] && !value[0],
                "the restart in frozen mode leaves the sequencer in WAIT with the checker locked");
    expect_true(near(first_count, (first_cycle - restart_cycle) / 2, 4)
                && near(second_count - first_count, (second_cycle - first_cycle) / 2, 2),
                "the count restarts from zero and rises by one error every second word");
    apb_write(CTRL, 16'h0000);
    wait_flags(ONE_MS, cycles);
    expect_true(trained && !train_fail, "auto-train after the frozen restart ends trained");
  endtask

  // trims from the last training are nonzero at these offsets, so a search
  // started while frozen would show as a trim change
  task automatic freeze_first_offset_case();
    int wait_length;
    int violations;
    int resume_cycle;
    int offset_cycles;
    $display("a freeze on the first OFFSET cycle holds every code and cal until it ends");
    wait_length = dut.wait_cycles;
    violations  = cal_violations;
    restart(16'h0000);
    // the write lands on the edge that ends WAIT, so the mode reads frozen
    // from the first OFFSET cycle on
    do begin
      @(posedge clk100);
      #1;
    end while (!(dut.sequencer.state == WAIT && dut.sequencer.state_cycles == 20'(wait_length - 2)));
    starts_frozen = 0;
    apb_write(CTRL, 16'h0002);
    expect_true(dut.sequencer.state == OFFSET && dut.sequencer.state_cycles == 0 && dut.sequencer.frozen,
                "the freeze lands on the first OFFSET cycle");
    held_outputs = outputs_now();
    held_changes = 0;
    watch_held   = 1'b1;
    repeat (2000) @(posedge clk100);
    watch_held   = 1'b0;
    expect_true(held_changes == 0 && starts_frozen == 0 && dut.sequencer.state == OFFSET && !cal,
                "for 2000 frozen cycles the search does not start, and cal, tap, level and trims hold");
    starts_running = 0;
    resume_cycle   = cycle;
    apb_write(CTRL, 16'h0000);
    wait_state(CTLE, 2000);
    offset_cycles = cycle - resume_cycle;
    $display("      OFFSET ended %0d cycles after the resume write, trims %0d %0d %0d %0d", offset_cycles,
             first_trims[0], first_trims[1], first_trims[2], first_trims[3]);
    expect_true(dut.sequencer.state == CTLE && starts_running == 1 && offset_cycles >= 890
                && offset_cycles <= 895,
                "once resumed the search starts once, and the pass takes its 890 cycles");
    expect_true(near(first_trims[0], expected_trim(offset_mv[0]), 1)
                && near(first_trims[1], expected_trim(offset_mv[1]), 1)
                && near(first_trims[2], expected_trim(offset_mv[2]), 1)
                && near(first_trims[3], expected_trim(offset_mv[3]), 1),
                "the resumed pass trims every slicer within one code of its offset");
    wait_flags(ONE_MS, cycles);
    expect_true(trained && !train_fail && cal_violations == violations,
                "training ends trained, and tap and level were zero whenever cal was set");
  endtask

  // codes 0 to 6 alternate between two main cursors a level step apart and
  // code 7 has a narrow eye, so a pass often keeps a code whose eye is a step
  // under the widest eligible one. The eye table is read while code 7 adapts
  // and MIN_EYE is written before the pass ends, so the boundary is set from
  // the eyes of the pass that it judges
  task automatic find_tie_pass(output int kept, output int widest, output int pass);
    kept   = -1;
    widest = -1;
    for (int attempt = 0; attempt < 40 && widest < 0; attempt++) begin
      while (!(dut.sequencer.state == CTLE && dut.sequencer.code == 3'd7))
        @(posedge clk100);
      read_eyes();
      kept = -1;
      for (int code = 0; code < 7; code++)
        if (!marks[code] && eyes[code] != 127 && (kept < 0 || eyes[code] > eyes[kept] + 1))
          kept = code;
      widest = kept < 0 ? -1 : eyes[kept];
      for (int code = 0; code < 7; code++)
        if (!marks[code] && eyes[code] != 127 && eyes[code] > widest)
          widest = eyes[code];
      if (kept < 0 || widest != eyes[kept] + 1 || eyes[7] >= eyes[kept]) begin
        widest = -1;
        while (dut.sequencer.state == CTLE && dut.sequencer.code == 3'd7)
          @(posedge clk100);
      end
    end
    pass = ctle_passes + 1;
    $display("      pass %0d: inner eyes %0d %0d %0d %0d %0d %0d %0d, marks %b,", pass, eyes[0], eyes[1],
             eyes[2], eyes[3], eyes[4], eyes[5], eyes[6], marks[6:0], " code %0d kept with %0d, widest %0d",
             kept, kept < 0 ? 0 : eyes[kept], widest);
  endtask

  task automatic min_eye_case();
    int kept;
    int widest;
    int pass;
    $display("a pass at the MIN_EYE boundary is judged on its widest eligible eye, not the kept one");
    for (int code = 0; code < 8; code++) begin
      main_cursor[code]   = code == 7 ? 160.0 : 300.0 + LEVEL_MV * (code % 2);
      second_cursor[code] = 0.0;
    end
    set_post_cursor(-20.0);
    noise_mv = 24.0;
    apb_write(WAIT_CYCLES, 16'd100);
    apb_write(GAIN, 16'd84);
    apb_write(TIMEOUT_CTLE, 16'hffff);
    apb_write(MIN_EYE, 16'd127);
    ctle_passes = 0;
    restart(16'h0000);
    find_tie_pass(kept, widest, pass);
    apb_write(MIN_EYE, 16'(widest));
    expect_true(widest > 0 && dut.sequencer.state == CTLE && dut.sequencer.code == 3'd7,
                "MIN_EYE is set to a widest eligible eye a step over the kept one before its pass ends");
    wait_flags(ONE_MS, cycles);
    apb_read(LEVEL, value);
    $display("      MIN_EYE %0d: trained %0d after %0d passes on code %0d, LEVEL[14:8] %0d", widest, trained,
             ctle_passes, ctle_code, value[14:8]);
    expect_true(trained && !train_fail && ctle_passes == pass && ctle_code == 3'(kept)
                && value[14:8] == widest,
                "that pass is accepted on the kept code, and LEVEL[14:8] reads the widest eligible eye");

    // the other side of the boundary
    apb_write(MIN_EYE, 16'd127);
    ctle_passes = 0;
    restart(16'h0000);
    find_tie_pass(kept, widest, pass);
    apb_write(MIN_EYE, 16'(widest + 1));
    while (dut.sequencer.state == CTLE && ctle_passes < pass)
      @(posedge clk100);
    repeat (2) @(posedge clk100);
    $display("      MIN_EYE %0d: pass %0d ended, state %0d and code %0d after it", widest + 1, ctle_passes,
             dut.sequencer.state, dut.sequencer.code);
    expect_true(widest > 0 && dut.sequencer.state == CTLE && ctle_passes == pass,
                "with MIN_EYE a step over the widest eligible eye the same kind of pass is rejected");
    apb_write(MIN_EYE, 16'd8);
    apb_write(TIMEOUT_CTLE, 16'd2600);
    wait_flags(ONE_MS, cycles);
    expect_true(trained && !train_fail, "the next pass at MIN_EYE 8 is accepted");
  endtask

  task automatic finish_cases();
    if (failures != 0)
      $fatal(1, "%0d sequencer cases failed", failures);
    $display("sequencer: every case passed");
    $finish;
  endtask

  initial begin
    // the main cursor falls with the code while the uncancelled second
    // post-cursor grows away from code 5, so the largest level would pick
    // code 0 while the widest inner eye is at code 5
    for (int code = 0; code < 8; code++) begin
      main_cursor[code]   = 320.0 - 4.0 * code;
      second_cursor[code] = 20.0 * (code - 5);
    end
    set_post_cursor(-30.0);
    noise_mv    = 24.0;
    offset_mv   = '{7.0, -11.0, 23.0, -40.0};

    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk100);
    #3 rst_n = 1'b1;
    cycle = 0;
    entered = 0;

    // writes wait for the synchronised reset to release
    if ($test$plusargs("min_eye_only")) begin
      show_states = 1'b0;
      repeat (4) @(posedge clk100);
      min_eye_case();
      finish_cases();
    end

    $display("auto-train from reset with the default registers");
    wait_flags(2 * ONE_MS, cycles);
    show_states = 1'b0;
    $display("      trained after %0d cycles (%.1f us) from reset", cycle, cycle / 100.0);
    expect_true(trained && !train_fail, "auto-train ends trained");
    expect_true(cycle <= ONE_MS, "training takes at most 1 ms");
    expect_true(ctle_code == 3'd5, "code 5, the widest inner eye, is chosen over code 0, the largest level");
    expect_true(dfe_tap[6] && near(dfe_tap[5:0], 9, 1), "the tap settles negative near -30 mV");
    expect_true(near(signed_code(trim_d_even), expected_trim(offset_mv[0]), 1)
                && near(signed_code(trim_d_odd), expected_trim(offset_mv[1]), 1)
                && near(signed_code(trim_e_even), expected_trim(offset_mv[2]), 1)
                && near(signed_code(trim_e_odd), expected_trim(offset_mv[3]), 1),
                "every trim within one code of its offset");
    expect_true(near(second_trims[0], first_trims[0], 1) && near(second_trims[1], first_trims[1], 1)
                && near(second_trims[2], first_trims[2], 1) && near(second_trims[3], first_trims[3], 1),
                "the second offset pass, after a tap of -10, gives the first pass's trims within one code");
    expect_true(cal_violations == 0, "tap and level are zero whenever cal is set");
    $display("      codes: ctle %0d, tap %0d, level %0d, trims %0d %0d %0d %0d", ctle_code,
             dfe_tap[6] ? -int'(dfe_tap[5:0]) : int'(dfe_tap[5:0]), dlev,
             signed_code(trim_d_even), signed_code(trim_d_odd), signed_code(trim_e_even),
             signed_code(trim_e_odd));
    for (int code = 0; code < 8; code++) begin
      apb_write(EYE_CODE, code);
      apb_read(EYE_CODE, value);
      $display("      inner eye of code %0d: %0d", code, value[14:8]);
    end
    apb_read(LEVEL, value);
    expect_true(value[14:8] >= 60 && value[14:8] <= 72, "best inner eye near (300 - 21) mV / 4 mV");
    apb_read(ERRORS_LOW, value);
    expect_true(value == 0, "no PRBS error since CHECK began");

    $display("tracking follows a change of the post-cursor");
    apb_write(CTRL, 16'h0003);
    set_post_cursor(-15.0);
    repeat (3000) @(posedge clk100);
    expect_true(trained && dfe_tap[6] && near(dfe_tap[5:0], 5, 1), "tracking moves the tap to about -15 mV");

    $display("auto-train holds the codes after training");
    apb_write(CTRL, 16'h0000);
    set_post_cursor(-30.0);
    held_codes[0] = dfe_tap;
    repeat (3000) @(posedge clk100);
    expect_true(trained && dfe_tap == held_codes[0], "the tap holds in auto-train");

    $display("forced codes");
    apb_write(FORCE_CTLE, 16'd2);
    apb_write(FORCE_TAP, 16'h0045);
    apb_write(FORCE_LEVEL, 16'd33);
    apb_write(FORCE_TRIM_D, 16'h2503);
    apb_write(FORCE_TRIM_E, 16'h0e31);
    apb_write(CTRL, 16'h0001);
    @(posedge clk100);
    #1;
    expect_true(ctle_code == 3'd2 && dfe_tap == 7'h45 && dlev == 7'd33 && trim_d_even == 6'h03
                && trim_d_odd == 6'h25 && trim_e_even == 6'h31 && trim_e_odd == 6'h0e && !cal,
                "forced mode sets every code from the registers at the next word");
    expect_true(!trained && !train_fail && dut.sequencer.state == IDLE,
                "forced mode leaves the sequencer idle");
    repeat (1000) @(posedge clk100);
    expect_true(ctle_code == 3'd2 && dfe_tap == 7'h45 && dlev == 7'd33, "forced codes do not adapt");

    $display("auto-train after forced trains again, frozen in LMS holds");
    apb_write(WAIT_CYCLES, 16'd100);
    apb_write(CTRL, 16'h0000);
    wait_state(WAIT, 10);
    expect_true(dut.sequencer.state == WAIT, "leaving forced mode starts training");
    wait_state(LMS, ONE_MS);
    repeat (20) @(posedge clk100);
    apb_write(CTRL, 16'h0002);
    @(posedge clk100);
    #1;
    held_codes = '{dfe_tap, dlev, {4'd0, ctle_code}};
    held_trims = {trim_d_even, trim_d_odd, trim_e_even, trim_e_odd};
    held_state = dut.sequencer.state;
    repeat (3000) @(posedge clk100);
    expect_true(held_state == LMS && dut.sequencer.state == LMS && ctle_code == 3'd5
                && held_codes[0] == dfe_tap && held_codes[1] == dlev && held_codes[2] == ctle_code
                && held_trims == {trim_d_even, trim_d_odd, trim_e_even, trim_e_odd},
                "frozen in LMS holds the state and every code");

    $display("PRBS15 expected against a PRBS7 source fails in CHECK");
    apb_write(CTRL, 16'h0008);
    wait_flags(ONE_MS, cycles);
    apb_read(STATUS, value);
    expect_true(train_fail && !trained && value[10:8] == CHECK && value[1] && !value[0],
                "training resumes after frozen and fails with cause CHECK (6)");

    $display("no open eye at any code times out in CTLE");
    for (int code = 0; code < 8; code++) begin
      main_cursor[code]   = 30.0;
      second_cursor[code] = 60.0;
    end
    restart(16'h0000);
    entered = cycle;
    show_states = 1'b1;
    wait_flags(2 * ONE_MS, cycles);
    show_states = 1'b0;
    apb_read(STATUS, value);
    expect_true(train_fail && !trained && value[10:8] == CTLE, "train_fail with cause CTLE (3)");
    held_codes = '{dfe_tap, dlev, {4'd0, ctle_code}};
    repeat (2000) @(posedge clk100);
    expect_true(held_codes[0] == dfe_tap && held_codes[1] == dlev && held_codes[2] == ctle_code
                && dut.sequencer.state == IDLE, "codes hold after the failure");

    // without noise the ones form four clusters, and with the level in the
    // gap at the main cursor every vote of a PRBS7 period cancels
    $display("votes that cancel exactly end LMS on holds");
    for (int code = 0; code < 8; code++) begin
      main_cursor[code]   = 320.0 - 4.0 * code;
      second_cursor[code] = 20.0;
    end
    set_post_cursor(-32.0);
    noise_mv    = 0.0;
    restart(16'h0000);
    show_states = 1'b1;
    wait_flags(ONE_MS, cycles);
    show_states = 1'b0;
    $display("      codes: ctle %0d, tap %0d, level %0d, %0d code changes in LMS", ctle_code,
             dfe_tap[6] ? -int'(dfe_tap[5:0]) : int'(dfe_tap[5:0]), dlev, lms_moves);
    expect_true(trained && !train_fail, "training without noise ends trained");
    expect_true(lms_moves == 0 && lms_cycles < 16 * 512,
                "LMS passes the dither test on holds alone, before its time-out");
    apb_read(ERRORS_LOW, value);
    expect_true(value == 0, "no PRBS error since CHECK began");

    // codes 6 and 7 have the widest eyes but need a tap of about -50 mV against a level near
    // 300 mV, over the eighth that the rule allows, so code 5 is kept
    $display("a code whose tap is negative by more than an eighth of its level is not kept");
    for (int code = 0; code < 8; code++) begin
      main_cursor[code]   = 240.0 + 10.0 * code;
      second_cursor[code] = 0.0;
      post_cursor[code]   = code >= 6 ? -50.0 : -20.0;
    end
    noise_mv = 24.0;
    apb_write(TAP_RATIO, 16'($rtoi(256.0 * TAP_MV / LEVEL_MV + 0.5)));
    restart(16'h0000);
    wait_flags(ONE_MS, cycles);
    expect_true(trained && !train_fail && ctle_code == 3'd5, "code 5, the widest eligible eye, is kept");
    for (int code = 0; code < 8; code++) begin
      apb_write(EYE_CODE, code);
      apb_read(EYE_CODE, value);
      eyes[code] = value[14:8];
      marks[code] = value[15];
    end
    $display("      inner eyes %0d %0d %0d %0d %0d %0d %0d %0d, marks %b", eyes[0], eyes[1], eyes[2],
             eyes[3], eyes[4], eyes[5], eyes[6], eyes[7], marks);
    expect_true(marks == 8'b1100_0000, "EYE_CODE[15] marks codes 6 and 7 and no other");
    expect_true(eyes[6] > eyes[5] && eyes[7] > eyes[5], "the marked codes have wider eyes than code 5");
    expect_true(!gain_low, "a code-0 level near 60, under the default knee, keeps high gain");

    // the same channel with the knee under its code-0 level of about 60 codes, so the pass goes on
    // at low gain, where the front end halves every cursor
    $display("a code-0 level at or above the knee sets gain_low for the rest of the pass");
    apb_read(GAIN, value);
    expect_true(value == 16'd84, "GAIN resets to a knee of 84 and high gain in forced mode");
    apb_write(GAIN, 16'd50);
    gain_rises = 0;
    rises_off_code_0 = 0;
    restart(16'h0000);
    wait_flags(ONE_MS, cycles);
    for (int code = 0; code < 8; code++) begin
      apb_write(EYE_CODE, code);
      apb_read(EYE_CODE, value);
      eyes[code] = value[14:8];
    end
    apb_read(CODES, value);
    $display("      inner eyes %0d %0d %0d %0d %0d %0d %0d %0d at low gain", eyes[0], eyes[1], eyes[2],
             eyes[3], eyes[4], eyes[5], eyes[6], eyes[7]);
    expect_true(trained && !train_fail && gain_low && value[7] && ctle_code == 3'd4,
                "training ends on code 4 with gain_low set, and CODES[7] reads it");
    expect_true(eyes[5] == eyes[4] + 1, "code 5's eye is one step wider than code 4's, a tie");
    expect_true(gain_rises == 1 && rises_off_code_0 == 0, "gain_low rose once, in CTLE at code 0");
    expect_true(eyes[0] <= 32 && eyes[5] <= 40,
                "codes 0 and 5 were measured at low gain, well under their 53 and 65 at high gain");

    $display("a pass that starts again at code 0 decides again");
    apb_write(MIN_EYE, 16'd127);
    gain_rises = 0;
    rises_off_code_0 = 0;
    gain_falls_in_ctle = 0;
    restart(16'h0000);
    wait_flags(ONE_MS, cycles);
    apb_read(STATUS, value);
    $display("      %0d rises of gain_low, %0d falls in CTLE", gain_rises, gain_falls_in_ctle);
    expect_true(train_fail && value[10:8] == CTLE, "no pass reaches MIN_EYE = 127, cause CTLE (3)");
    expect_true(gain_rises >= 2 && rises_off_code_0 == 0 && gain_falls_in_ctle >= gain_rises - 1,
                "every pass starts at high gain and sets gain_low again at code 0");

    $display("forced mode takes the gain setting from GAIN[8]");
    apb_write(MIN_EYE, 16'd8);
    apb_write(GAIN, 16'h0154);
    apb_write(CTRL, 16'h0001);
    @(posedge clk100);
    #1;
    expect_true(gain_low, "GAIN[8] = 1 sets gain_low at the next word");
    apb_write(GAIN, 16'h0054);
    @(posedge clk100);
    #1;
    expect_true(!gain_low, "GAIN[8] = 0 clears it");

    frozen_restart_case();
    freeze_first_offset_case();
    min_eye_case();
    finish_cases();
  end

endmodule
