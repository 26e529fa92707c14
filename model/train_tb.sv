`timescale 1ps/1fs

module train_tb;

  localparam logic [5:0] CTRL           = 6'h00;
  localparam logic [5:0] STATUS         = 6'h01;
  localparam logic [5:0] WAIT_CYCLES    = 6'h02;
  localparam logic [5:0] TIMEOUT_OFFSET = 6'h03;
  localparam logic [5:0] TIMEOUT_CTLE   = 6'h04;
  localparam logic [5:0] TIMEOUT_LMS    = 6'h05;
  localparam logic [5:0] TIMEOUT_CHECK  = 6'h06;
  localparam logic [5:0] CODES          = 6'h10;
  localparam logic [5:0] LEVEL          = 6'h11;
  localparam logic [5:0] ERRORS_LOW     = 6'h14;
  localparam logic [5:0] ERRORS_HIGH    = 6'h15;
  localparam logic [5:0] EYE_CODE       = 6'h16;
  localparam int REGISTERS = 23;
  // a lock within this many cycles of cal falling can still come from the offset passes' bits
  localparam int SETTLE_CYCLES = 16;

  localparam logic [2:0] OFFSET  = 3'd2;
  localparam logic [2:0] CTLE    = 3'd3;
  localparam logic [2:0] OFFSET2 = 3'd4;
  localparam logic [2:0] LMS     = 3'd5;
  localparam logic [2:0] DONE    = 3'd7;

  // ports of rx_logic and rnm_lane, joined by name

  logic        clk100;
  logic        rst_n = 1'b0;
  logic [7:0]  rx_data;
  logic [7:0]  rx_err;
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
  logic [15:0] tx_word = 16'd0;

  rx_logic logic_dut (.*);

  rnm_lane lane (.*);

  // options

  string result_path = "train_result.txt";
  string trace_path = "train_trace.txt";
  string lines_path = "";
  string mode_name = "auto";
  string text;
  int limit = 200000;
  int hold = 100;
  int trace_every = 256;
  int wait_cycles = -1;
  int watch_from = -1;
  int stop_state = -1;
  bit run_to_limit, prbs15, tx_zero, tx_invert;
  int flip_word = -1;
  int flip_bit = 0;
  int register_value [0:REGISTERS-1];
  bit register_given [0:REGISTERS-1];

  int freeze_state [1:2] = '{-1, -1};
  int freeze_delay [1:2] = '{0, 0};
  int freeze_cycles [1:2] = '{2000, 2000};
  string freeze_resume [1:2] = '{"", ""};
  real step_e = 0.0;
  int step_delay = -1;

  // Icarus 13 compares a string case item with the wrong width, so the names are tested one by one
  function automatic int mode_code(input string name);
    if (name == "auto") return 0;
    if (name == "forced") return 1;
    if (name == "frozen") return 2;
    if (name == "tracking") return 3;
    return -1;
  endfunction

  function automatic int parse_number(input string value, input string name);
    int number;
    if (value.substr(0, 1) == "0x" || value.substr(0, 1) == "0X") begin
      if ($sscanf(value.substr(2, value.len() - 1), "%h", number) != 1)
        $fatal(1, "train_tb: %s='%s' is not a number", name, value);
    end else if ($sscanf(value, "%d", number) != 1)
      $fatal(1, "train_tb: %s='%s' is not a number", name, value);
    return number;
  endfunction

  task automatic read_options();
    int count;
    string name;
    void'($value$plusargs("result=%s", result_path));
    void'($value$plusargs("trace=%s", trace_path));
    void'($value$plusargs("lines=%s", lines_path));
    void'($value$plusargs("mode=%s", mode_name));
    void'($value$plusargs("limit=%d", limit));
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("trace_every=%d", trace_every));
    void'($value$plusargs("wait_cycles=%d", wait_cycles));
    void'($value$plusargs("watch_from=%d", watch_from));
    void'($value$plusargs("stop_state=%d", stop_state));
    void'($value$plusargs("flip_word=%d", flip_word));
    void'($value$plusargs("flip_bit=%d", flip_bit));
    void'($value$plusargs("step_e=%f", step_e));
    void'($value$plusargs("step_delay=%d", step_delay));
    run_to_limit = $test$plusargs("run_to_limit");
    prbs15 = $test$plusargs("prbs15");
    tx_zero = $test$plusargs("tx_zero");
    tx_invert = $test$plusargs("tx_invert");

    // Icarus takes only a plain variable as the target of $value$plusargs
    for (int index = 1; index <= 2; index++) begin
      if ($value$plusargs($sformatf("freeze%0d_state=%%d", index), count)) freeze_state[index] = count;
      if ($value$plusargs($sformatf("freeze%0d_delay=%%d", index), count)) freeze_delay[index] = count;
      if ($value$plusargs($sformatf("freeze%0d_cycles=%%d", index), count)) freeze_cycles[index] = count;
      if ($value$plusargs($sformatf("freeze%0d_resume=%%s", index), text)) freeze_resume[index] = text;
      if (freeze_resume[index] != "" && mode_code(freeze_resume[index]) < 0)
        $fatal(1, "train_tb: unknown mode '%s' to resume", freeze_resume[index]);
    end

    // a byte prints as two hex digits, where Icarus ignores the width of %02x
    for (int address = 0; address < REGISTERS; address++) begin
      name = $sformatf("reg_%h", 8'(address));
      register_given[address] = $value$plusargs({name, "=%s"}, text);
      if (register_given[address]) register_value[address] = parse_number(text, name);
    end

    if (mode_code(mode_name) < 0)
      $fatal(1, "train_tb: unknown mode '%s' (auto, forced, frozen or tracking)", mode_name);
    if (limit < 1) $fatal(1, "train_tb: limit must be at least one cycle");
    if (trace_every < 1) $fatal(1, "train_tb: trace_every must be at least 1");
    if (flip_bit < 0 || flip_bit > 15) $fatal(1, "train_tb: flip_bit must be 0 to 15");
  endtask

  // bench transmitter

  logic [14:0] generator = 15'h7fff;
  logic [15:0] next_word;
  int words_sent;
  bit flip_sent;
  int flip_errors_before = -999;

  always @(posedge clk100) begin
    for (int position = 0; position < 16; position++) begin
      if (prbs15) generator = {generator[13:0], generator[14] ^ generator[13]};
      else generator = {8'd0, generator[5:0], generator[6] ^ generator[5]};
      next_word[position] = tx_zero ? 1'b0 : generator[0] ^ tx_invert;
    end
    if (words_sent == flip_word) begin
      next_word[flip_bit] = ~next_word[flip_bit];
      flip_sent = 1'b1;
      flip_errors_before = logic_dut.error_count;
    end
    tx_word <= next_word;
    words_sent++;
  end

  // APB

  task automatic apb_write(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk100);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = value;
    @(negedge clk100);
    penable = 1'b1;
    @(negedge clk100);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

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

  // monitors

  function automatic int signed_code(input logic [6:0] code, input int width);
    int magnitude = code & ((1 << (width - 1)) - 1);
    return code[width - 1] ? -magnitude : magnitude;
  endfunction

  function automatic string signed_text(input int value);
    if (value == -999) return "na";
    return $sformatf("%0d", value);
  endfunction

  int cycle = -1;
  logic [2:0] state;
  logic [2:0] last_state;
  logic [42:0] codes;
  logic [42:0] last_codes;
  logic last_trained, last_fail, last_gain;
  int last_tap, last_level, last_ctle;
  int state_entry;
  int train_cycles = -1;
  int fail_cycles = -1;
  bit lock_seen;
  int connected;
  int trace_file;
  int lines_file;

  int offset1_trim [0:3] = '{-999, -999, -999, -999};
  int offset2_trim [0:3] = '{-999, -999, -999, -999};
  int ctle_exit_tap = -999;
  int ctle_passes;
  int lms_entry = -1;
  int lms_cycles = -999;
  int lms_end_state = -999;

  int watch_changes;
  logic [42:0] fail_codes;
  int fail_changes = -999;

  int freeze_cycle [1:2] = '{-999, -999};
  int freeze_entered [1:2] = '{-999, -999};
  int freeze_changes [1:2] = '{-999, -999};
  logic [45:0] frozen_codes [1:2];
  bit frozen_now [1:2];

  int trained_tap = -999;
  int trained_level = -999;
  int step_level = -999;
  int step_cycle = -999;
  int done_tap_min = -999, done_tap_max = -999, done_level_min = -999, done_level_max = -999;
  int done_tap_moves, done_level_moves, done_untrained;
  bit trained_once;

  assign state = logic_dut.state;
  assign codes = {cal, gain_low, ctle_code, dfe_tap, dlev, trim_d_even, trim_d_odd, trim_e_even,
                  trim_e_odd};

  function automatic int trim_value(input int index);
    case (index)
      0: return signed_code(trim_d_even, 6);
      1: return signed_code(trim_d_odd, 6);
      2: return signed_code(trim_e_even, 6);
      default: return signed_code(trim_e_odd, 6);
    endcase
  endfunction

  task automatic trace_row();
    $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle, state, ctle_code,
            gain_low, signed_code(dfe_tap, 7), dlev, trim_value(0), trim_value(1), trim_value(2),
            trim_value(3), trained, train_fail);
  endtask

  // everything is sampled at the falling edge of clk100, where the codes are stable
  always @(negedge clk100)
    if (cycle >= 0) begin
      connected = cal ? 0 : connected + 1;
      if (logic_dut.prbs_locked && connected > SETTLE_CYCLES) lock_seen = 1'b1;
      if (trained && train_cycles < 0) train_cycles = cycle;
      if (train_fail && fail_cycles < 0) begin
        fail_cycles = cycle;
        fail_codes = codes;
        fail_changes = 0;
      end else if (fail_cycles >= 0 && codes != fail_codes)
        fail_changes++;

      if (state != last_state) begin
        state_entry = cycle;
        if (last_state == OFFSET)
          for (int index = 0; index < 4; index++) offset1_trim[index] = trim_value(index);
        if (last_state == OFFSET2)
          for (int index = 0; index < 4; index++) offset2_trim[index] = trim_value(index);
        if (last_state == CTLE) ctle_exit_tap = last_tap;
        if (state == LMS) lms_entry = cycle;
        if (last_state == LMS) begin
          lms_cycles = cycle - lms_entry;
          lms_end_state = state;
        end
      end
      if (state == CTLE && (last_state != CTLE || (ctle_code == 0 && last_ctle == 7)))
        ctle_passes++;

      if (watch_from >= 0 && cycle > watch_from && {state, codes} != {last_state, last_codes})
        watch_changes++;

      for (int index = 1; index <= 2; index++)
        if (frozen_now[index] && {state, codes} != frozen_codes[index]) freeze_changes[index]++;

      if (trained_once) begin
        if (!trained) done_untrained++;
        if (signed_code(dfe_tap, 7) != last_tap) done_tap_moves++;
        if (dlev != last_level) done_level_moves++;
        if (signed_code(dfe_tap, 7) < done_tap_min) done_tap_min = signed_code(dfe_tap, 7);
        if (signed_code(dfe_tap, 7) > done_tap_max) done_tap_max = signed_code(dfe_tap, 7);
        if (dlev < done_level_min) done_level_min = dlev;
        if (dlev > done_level_max) done_level_max = dlev;
      end else if (trained) begin
        trained_once = 1'b1;
        trained_tap = signed_code(dfe_tap, 7);
        trained_level = dlev;
        done_tap_min = trained_tap;
        done_tap_max = trained_tap;
        done_level_min = dlev;
        done_level_max = dlev;
      end

      if (cycle % trace_every == 0 || state != last_state || trained != last_trained
          || train_fail != last_fail || gain_low != last_gain)
        trace_row();
      last_state = state;
      last_codes = codes;
      last_trained = trained;
      last_fail = train_fail;
      last_gain = gain_low;
      last_tap = signed_code(dfe_tap, 7);
      last_level = dlev;
      last_ctle = ctle_code;
    end

  always @(posedge clk100)
    if (rst_n) cycle++;

  // clk100 and the data lines, for the replay of the logic's input
  always @(clk100 or rx_data)
    if (lines_file != 0) $fwrite(lines_file, "%0d %b %b\n", $realtime, clk100, rx_data);

  // result

  task automatic write_result(input string status);
    logic [15:0] value;
    logic [15:0] high;
    logic [15:0] check;
    logic [31:0] errors;
    int eye [0:7];
    int file;
    string source;

    // both halves are live, so the high half is read on either side of the low one
    apb_read(ERRORS_HIGH, high);
    apb_read(ERRORS_LOW, value);
    apb_read(ERRORS_HIGH, check);
    if (check != high) apb_read(ERRORS_LOW, value);
    errors = {check, value};
    for (int code = 0; code < 8; code++) begin
      apb_write(EYE_CODE, code);
      apb_read(EYE_CODE, value);
      eye[code] = value[14:8];
    end

    file = $fopen(result_path, "w");
    if (file == 0) $fatal(1, "train_tb: cannot write %s", result_path);
    source = lane.channel_name;
    if (lane.pulse_path != "") source = {source, " from ", lane.pulse_path};
    if (lane.noisy) source = {source, $sformatf(", seed %0d", lane.first_seed)};
    else source = {source, ", noiseless"};
    $fwrite(file, "# train_tb, %s, %s, mode %s\n", lane.params_path, source, mode_name);
    $fwrite(file, "status = %s\n", status);
    $fwrite(file, "model_failures = %0d\n", rnm_params::failures);
    $fwrite(file, "cycles = %0d\n", cycle);
    apb_read(STATUS, value);
    $fwrite(file, "trained = %0d\n", value[0]);
    $fwrite(file, "train_fail = %0d\n", value[1]);
    $fwrite(file, "prbs_lock = %0d\n", value[2]);
    $fwrite(file, "state = %0d\n", value[6:4]);
    $fwrite(file, "fail_cause = %0d\n", value[10:8]);
    $fwrite(file, "lock_seen = %0d\n", lock_seen);
    $fwrite(file, "errors = %0d\n", errors);
    $fwrite(file, "train_cycles = %0d\n", train_cycles);
    $fwrite(file, "fail_cycles = %0d\n", fail_cycles);
    $fwrite(file, "ctle_code = %0d\n", ctle_code);
    apb_read(CODES, value);
    $fwrite(file, "gain_low = %0d\n", value[7]);
    $fwrite(file, "dfe_tap = %0d\n", signed_code(dfe_tap, 7));
    $fwrite(file, "dlev = %0d\n", dlev);
    $fwrite(file, "trim_d_even = %0d\n", signed_code(trim_d_even, 6));
    $fwrite(file, "trim_d_odd = %0d\n", signed_code(trim_d_odd, 6));
    $fwrite(file, "trim_e_even = %0d\n", signed_code(trim_e_even, 6));
    $fwrite(file, "trim_e_odd = %0d\n", signed_code(trim_e_odd, 6));
    apb_read(LEVEL, value);
    $fwrite(file, "best_eye = %0d\n", value[14:8]);
    for (int code = 0; code < 8; code++) $fwrite(file, "eye_%0d = %0d\n", code, eye[code]);
    apb_read(TIMEOUT_OFFSET, value);
    $fwrite(file, "timeouts = %0d", value);
    apb_read(TIMEOUT_CTLE, value);
    $fwrite(file, " %0d", value);
    apb_read(TIMEOUT_LMS, value);
    $fwrite(file, " %0d", value);
    apb_read(TIMEOUT_CHECK, value);
    $fwrite(file, " %0d\n", value);
    apb_read(WAIT_CYCLES, value);
    $fwrite(file, "wait_cycles = %0d\n", value);
    $fwrite(file, "latency = %0d\n", lane.latency);
    $fwrite(file, "offset1_trims = %s %s %s %s\n", signed_text(offset1_trim[0]),
            signed_text(offset1_trim[1]), signed_text(offset1_trim[2]), signed_text(offset1_trim[3]));
    $fwrite(file, "offset2_trims = %s %s %s %s\n", signed_text(offset2_trim[0]),
            signed_text(offset2_trim[1]), signed_text(offset2_trim[2]), signed_text(offset2_trim[3]));
    $fwrite(file, "ctle_exit_tap = %s\n", signed_text(ctle_exit_tap));
    $fwrite(file, "ctle_passes = %0d\n", ctle_passes);
    $fwrite(file, "lms_cycles = %s\n", signed_text(lms_cycles));
    $fwrite(file, "lms_end_state = %s\n", signed_text(lms_end_state));
    $fwrite(file, "watch_changes = %0d\n", watch_changes);
    $fwrite(file, "fail_changes = %s\n", signed_text(fail_changes));
    for (int index = 1; index <= 2; index++) begin
      $fwrite(file, "freeze%0d_cycle = %s\n", index, signed_text(freeze_cycle[index]));
      $fwrite(file, "freeze%0d_state = %s\n", index, signed_text(freeze_entered[index]));
      $fwrite(file, "freeze%0d_changes = %s\n", index, signed_text(freeze_changes[index]));
    end
    $fwrite(file, "trained_tap = %s\n", signed_text(trained_tap));
    $fwrite(file, "trained_dlev = %s\n", signed_text(trained_level));
    $fwrite(file, "step_cycle = %s\n", signed_text(step_cycle));
    $fwrite(file, "step_dlev = %s\n", signed_text(step_level));
    $fwrite(file, "done_tap_range = %s %s\n", signed_text(trained_once ? done_tap_min : -999),
            signed_text(trained_once ? done_tap_max : -999));
    $fwrite(file, "done_dlev_range = %s %s\n", signed_text(trained_once ? done_level_min : -999),
            signed_text(trained_once ? done_level_max : -999));
    $fwrite(file, "done_moves = %0d %0d\n", done_tap_moves, done_level_moves);
    $fwrite(file, "done_untrained = %0d\n", done_untrained);
    $fwrite(file, "flip_sent = %0d\n", flip_sent);
    $fwrite(file, "flip_errors_before = %s\n", signed_text(flip_errors_before));
    $fclose(file);
  endtask

  // scenario

  task automatic freeze(input int index);
    freeze_entered[index] = state;
    apb_write(CTRL, {12'd0, prbs15, 3'd2});
    freeze_cycle[index] = cycle;
    frozen_codes[index] = {state, codes};
    freeze_changes[index] = 0;
    frozen_now[index] = 1'b1;
    repeat (freeze_cycles[index]) @(negedge clk100);
    frozen_now[index] = 1'b0;
    if (freeze_resume[index] != "")
      apb_write(CTRL, {12'd0, prbs15, 1'b0, 2'(mode_code(freeze_resume[index]))});
  endtask

  bit event_done [1:2];
  bit step_done;

  initial begin
    read_options();
    trace_file = $fopen(trace_path, "w");
    if (trace_file == 0) $fatal(1, "train_tb: cannot write %s", trace_path);
    $fwrite(trace_file, "# cycle state ctle_code gain_low dfe_tap dlev trim_d_even trim_d_odd trim_e_even trim_e_odd trained train_fail\n");
    if (lines_path != "") begin
      lines_file = $fopen(lines_path, "w");
      if (lines_file == 0) $fatal(1, "train_tb: cannot write %s", lines_path);
      $fwrite(lines_file, "# time_ps clk100 rx_data[7:0]\n");
    end

    wait (lane.ready);
    repeat (4) @(negedge clk100);
    rst_n = 1'b1;
    repeat (2) @(posedge clk100);

    // registers, then the mode
    if (wait_cycles >= 0) apb_write(WAIT_CYCLES, wait_cycles);
    for (int address = 1; address < REGISTERS; address++)
      if (register_given[address]) apb_write(address, register_value[address]);
    if (register_given[0]) apb_write(CTRL, register_value[0]);
    else apb_write(CTRL, {12'd0, prbs15, 1'b0, 2'(mode_code(mode_name))});

    state_entry = cycle;
    forever begin
      @(negedge clk100);

      for (int index = 1; index <= 2; index++)
        if (!event_done[index] && freeze_state[index] == state && cycle - state_entry >= freeze_delay[index]
            && (index == 1 || event_done[1] || freeze_state[1] < 0)) begin
          event_done[index] = 1'b1;
          freeze(index);
        end

      if (!step_done && step_delay >= 0 && train_cycles >= 0 && cycle - train_cycles >= step_delay) begin
        step_done = 1'b1;
        step_level = dlev;
        step_cycle = cycle;
        lane.mismatch_e_even = lane.mismatch_e_even + step_e;
        lane.mismatch_e_odd = lane.mismatch_e_odd + step_e;
      end

      if (run_to_limit) begin
        if (cycle >= limit) break;
      end else if (stop_state >= 0 && state == stop_state) begin
        break;
      end else if (train_fail || (trained && (freeze_state[1] < 0 || event_done[1])
                                  && (freeze_state[2] < 0 || event_done[2]) && (step_delay < 0 || step_done))) begin
        repeat (hold) @(negedge clk100);
        break;
      end else if (cycle >= limit) begin
        $display("train_tb: no result after %0d cycles", cycle);
        write_result("timeout");
        $fclose(trace_file);
        $fatal(1, "train_tb: simulation limit of %0d cycles reached without a result", limit);
      end
    end

    write_result("complete");
    $fclose(trace_file);
    if (lines_file != 0) $fclose(lines_file);
    lines_file = 0;
    $display("train_tb: %0d cycles, trained %0d, train_fail %0d, codes %0d %0d %0d", cycle, trained,
             train_fail, ctle_code, signed_code(dfe_tap, 7), dlev);
    $finish;
  end

endmodule
