module rx_sequencer (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       data_word,
  input  logic [15:0]       error_word,

  input  logic [1:0]        mode,
  input  logic              restart,
  input  logic [15:0]       wait_cycles,
  input  logic [15:0]       timeout_offset,
  input  logic [15:0]       timeout_ctle,
  input  logic [15:0]       timeout_lms,
  input  logic [15:0]       timeout_check,
  input  logic [6:0]        min_eye,
  input  logic [7:0]        tap_ratio,
  input  logic [7:0]        gain_knee,
  input  logic [2:0]        force_ctle,
  input  logic              force_gain_low,
  input  logic signed [6:0] force_tap,
  input  logic [6:0]        force_level,
  input  logic signed [5:0] force_d_even,
  input  logic signed [5:0] force_d_odd,
  input  logic signed [5:0] force_e_even,
  input  logic signed [5:0] force_e_odd,
  input  logic [2:0]        eye_select,

  input  logic              prbs_locked,
  input  logic              prbs_word_error,
  output logic              prbs_clear,

  output logic [2:0]        ctle_code,
  output logic              gain_low,
  output logic signed [6:0] tap,
  output logic [6:0]        level,
  output logic signed [5:0] trim_d_even,
  output logic signed [5:0] trim_d_odd,
  output logic signed [5:0] trim_e_even,
  output logic signed [5:0] trim_e_odd,
  output logic              cal,
  output logic              trained,
  output logic              train_fail,
  output logic [2:0]        state,
  output logic [2:0]        cause,
  output logic [6:0]        best_eye,
  output logic [6:0]        eye_selected,
  output logic              eye_ineligible
);

  localparam logic [1:0] FORCED   = 2'd1;
  localparam logic [1:0] FROZEN   = 2'd2;
  localparam logic [1:0] TRACKING = 2'd3;

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] WAIT    = 3'd1;
  localparam logic [2:0] OFFSET  = 3'd2;
  localparam logic [2:0] CTLE    = 3'd3;
  localparam logic [2:0] OFFSET2 = 3'd4;
  localparam logic [2:0] LMS     = 3'd5;
  localparam logic [2:0] CHECK   = 3'd6;
  localparam logic [2:0] DONE    = 3'd7;

  localparam logic [1:0] SETTLE  = 2'd0;
  localparam logic [1:0] ADAPT   = 2'd1;
  localparam logic [1:0] RUNDOWN = 2'd2;

  // words for a code change to reach the votes
  localparam logic [11:0] SETTLE_WORDS  = 12'd4;
  // longest adaptation of one CTLE code before its run-down starts anyway,
  // above the 660 to 1131 words that the dither test took on an ideal eye
  localparam logic [11:0] ADAPT_WORDS   = 12'd4095;
  // the run-down falls by up to a code a word and climbs a code in about
  // 32 words; it settled within 128 words on an ideal eye
  localparam logic [11:0] RUNDOWN_WORDS = 12'd511;
  localparam logic [11:0] CHECK_WORDS   = 12'd4095;

  localparam logic [6:0]  NO_RESULT     = 7'd127;

  // the rundown ends within one level step of the eye's edge, so a later code must beat the
  // kept one by more than that step
  localparam logic [7:0]  TIE_STEPS     = 8'd1;

  logic [19:0]        state_cycles;
  logic [1:0]         phase;
  logic [11:0]        phase_words;
  logic [2:0]         code;
  logic               start_pending;
  logic               checking;
  logic               cal_set;
  logic signed [6:0]  code_tap;
  logic [6:0]         code_level;
  logic               best_valid;
  logic [6:0]         best_eye_running;
  logic [6:0]         widest_running;
  logic [2:0]         best_code;
  logic signed [6:0]  best_tap;
  logic [6:0]         best_level;
  logic [6:0]         pass_best_eye;
  logic [7:0][6:0]    eye_table;
  logic [7:0]         ineligible_table;
  logic [5:0]         tap_magnitude;
  logic [13:0]        tap_weight;
  logic               code_eligible;
  logic               gain_decided;

  logic               forced;
  logic               frozen;
  logic               tracking;
  logic [15:0]        timeout_limit;
  logic               expired;
  logic               wait_over;
  logic               timed_out;
  logic               level_full;
  logic               gain_decision;
  logic               gain_switch;
  logic               code_measured;
  logic               code_finished;
  logic [6:0]         code_eye;
  logic               eligible_eye;
  logic               new_best;
  logic [6:0]         widest_eye;
  logic               pass_ends;
  logic               pass_accepted;
  logic               fail_now;

  logic               load_request;
  logic signed [6:0]  request_tap;
  logic [6:0]         request_level;
  logic               start_request;
  logic               clear_count;
  logic               load_pending;
  logic signed [6:0]  pending_tap;
  logic [6:0]         pending_level;
  logic               search_fresh;
  logic               search_start;

  logic               eq_load;
  logic signed [6:0]  eq_load_tap;
  logic [6:0]         eq_load_level;
  logic               eq_adapt_on;
  logic               eq_rundown;
  logic               eq_settled;
  logic               search_run;
  logic               search_done;
  logic               search_finished;

  assign forced   = mode == FORCED;
  assign frozen   = mode == FROZEN;
  assign tracking = mode == TRACKING;

  // time-outs count in units of 16 cycles
  always_comb begin
    case (state)
      OFFSET, OFFSET2: timeout_limit = timeout_offset;
      CTLE:            timeout_limit = timeout_ctle;
      LMS:             timeout_limit = timeout_lms;
      CHECK:           timeout_limit = timeout_check;
      default:         timeout_limit = 16'hffff;
    endcase
  end

  // both comparisons are registered and read from the second cycle of a
  // state on; the wait looks one cycle ahead so that it still lasts
  // WAIT_CYCLES cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      expired   <= 1'b0;
      wait_over <= 1'b0;
    end else begin
      expired   <= state_cycles[19:4] >= timeout_limit;
      wait_over <= state_cycles + 20'd2 >= {4'd0, wait_cycles};
    end

  assign timed_out = expired && state_cycles != 0;

  // tap_ratio is the tap step over the level step in 1/256, so a tap more
  // negative than an eighth of the level gives magnitude x ratio > 32 x level.
  // the product and the compare take a cycle each, which the stored tap and
  // level allow because they hold through the run-down
  assign tap_magnitude = code_tap[6] ? 6'(-code_tap) : code_tap[5:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tap_weight    <= '0;
      code_eligible <= 1'b1;
    end else begin
      tap_weight    <= tap_magnitude * tap_ratio;
      code_eligible <= !(code_tap[6] && tap_weight > {2'd0, code_level, 5'd0});
    end

  // the gain setting of a pass is chosen once code 0 has adapted at high
  // gain. a level at full scale counts as above the knee, so a main cursor
  // beyond the level's range also switches
  always_comb begin
    level_full    = level == NO_RESULT;
    gain_decision = state == CTLE && phase == ADAPT && code == 3'd0 && !gain_decided
                    && (eq_settled || phase_words == ADAPT_WORDS || level_full);
    gain_switch   = gain_decision && {1'b0, level} >= gain_knee;
  end

  // end of one CTLE code and its inner eye
  always_comb begin
    code_measured = state == CTLE && phase == RUNDOWN && phase_words == RUNDOWN_WORDS
                    && !level_full;
    code_finished = ((state == CTLE && phase != SETTLE && level_full) || code_measured)
                    && !gain_switch;
    code_eye      = code_measured ? level : NO_RESULT;
    eligible_eye  = code_measured && code_eligible;
    new_best      = eligible_eye
                    && (!best_valid || {1'b0, level} > {1'b0, best_eye_running} + TIE_STEPS);
    widest_eye    = (eligible_eye && level > widest_running) ? level : widest_running;
    pass_ends     = code_finished && code == 3'd7;
    // the tie only chooses the code, so the pass is judged on its widest
    // eligible eye, which can be a step over the kept one
    pass_accepted = (eligible_eye && level >= min_eye) || (best_valid && widest_running >= min_eye);
  end

  // a time-out wins over a success in the same cycle, except for the end
  // of an offset pass
  always_comb begin
    case (state)
      OFFSET, OFFSET2: fail_now = timed_out && !search_finished;
      CTLE, LMS:       fail_now = timed_out;
      CHECK:           fail_now = timed_out || (checking && (prbs_word_error || !prbs_locked));
      default:         fail_now = 1'b0;
    endcase
  end

  // loads of the codes and starts of the offset search are requested in the
  // cycle in which the state changes and carried out in the next one; a
  // request made just before a freeze waits for the freeze to end
  always_comb begin
    load_request  = 1'b0;
    request_tap   = '0;
    request_level = '0;
    start_request = 1'b0;
    clear_count   = 1'b0;

    if (restart && !forced)
      clear_count = 1'b1;
    else if (!forced && !frozen)
      case (state)
        WAIT:
          if (wait_over && state_cycles != 0) begin
            load_request  = 1'b1;
            start_request = 1'b1;
          end
        OFFSET:
          load_request = search_finished;
        CTLE:
          if (!fail_now && code_finished) begin
            load_request  = 1'b1;
            start_request = pass_ends && pass_accepted;
          end else if (!fail_now && gain_switch)
            load_request  = 1'b1;
        OFFSET2:
          if (search_finished) begin
            load_request  = 1'b1;
            request_tap   = best_tap;
            request_level = best_level;
          end
        CHECK:
          clear_count = !fail_now && !checking && prbs_locked;
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      load_pending  <= 1'b0;
      pending_tap   <= '0;
      pending_level <= '0;
      search_fresh  <= 1'b0;
    end else if (forced || restart || !frozen) begin
      load_pending  <= load_request;
      pending_tap   <= request_tap;
      pending_level <= request_level;
      search_fresh  <= start_request;
    end

  // the clear is never held by a freeze, because a restart written in frozen
  // mode must clear the count once and then let it count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      prbs_clear <= 1'b0;
    else
      prbs_clear <= clear_count;

  // a start that waits for a freeze to end reaches the search only then, and
  // holds cal low until tap and level have been loaded with zero
  assign search_start  = search_fresh && !frozen;
  assign eq_load       = forced || (load_pending && !frozen);
  assign eq_load_tap   = forced ? force_tap : pending_tap;
  assign eq_load_level = forced ? force_level : pending_level;

  always_comb begin
    eq_adapt_on = 1'b0;
    eq_rundown  = 1'b0;
    search_run  = 1'b0;
    if (!forced && !frozen && !restart) begin
      eq_adapt_on = ((state == CTLE || state == LMS) && phase == ADAPT)
                    || (state == DONE && tracking);
      eq_rundown  = state == CTLE && phase == RUNDOWN;
      search_run  = state == OFFSET || state == OFFSET2;
    end
  end

  eq_adapt adaptation (
    .clk       (clk),
    .rst_n     (rst_n),
    .data_word (data_word),
    .error_word(error_word),
    .load      (eq_load),
    .load_tap  (eq_load_tap),
    .load_level(eq_load_level),
    .adapt     (eq_adapt_on),
    .rundown   (eq_rundown),
    .tap       (tap),
    .level     (level),
    .settled   (eq_settled)
  );

  offset_search search (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (search_start),
    .run         (search_run),
    .force_load  (forced),
    .force_d_even(force_d_even),
    .force_d_odd (force_d_odd),
    .force_e_even(force_e_even),
    .force_e_odd (force_e_odd),
    .data_word   (data_word),
    .error_word  (error_word),
    .trim_d_even (trim_d_even),
    .trim_d_odd  (trim_d_odd),
    .trim_e_even (trim_e_even),
    .trim_e_odd  (trim_e_odd),
    .done        (search_done)
  );

  // the done flag of the last pass stays up until the new pass starts
  assign search_finished = search_done && !search_fresh;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      state_cycles     <= '0;
      phase            <= SETTLE;
      phase_words      <= '0;
      code             <= '0;
      ctle_code        <= '0;
      gain_low         <= 1'b0;
      gain_decided     <= 1'b0;
      cal_set          <= 1'b0;
      trained          <= 1'b0;
      train_fail       <= 1'b0;
      cause            <= '0;
      start_pending    <= 1'b1;
      checking         <= 1'b0;
      code_tap         <= '0;
      code_level       <= '0;
      best_valid       <= 1'b0;
      best_eye_running <= '0;
      widest_running   <= '0;
      best_code        <= '0;
      best_tap         <= '0;
      best_level       <= '0;
      pass_best_eye    <= '0;
      eye_table        <= {8{NO_RESULT}};
      ineligible_table <= '0;
    end else if (forced) begin
      state         <= IDLE;
      state_cycles  <= '0;
      ctle_code     <= force_ctle;
      gain_low      <= force_gain_low;
      cal_set       <= 1'b0;
      trained       <= 1'b0;
      train_fail    <= 1'b0;
      cause         <= '0;
      start_pending <= 1'b1;
    end else if (restart) begin
      state         <= WAIT;
      state_cycles  <= '0;
      cal_set       <= 1'b0;
      trained       <= 1'b0;
      train_fail    <= 1'b0;
      cause         <= '0;
      start_pending <= 1'b0;
    end else if (!frozen) begin
      if (state_cycles != 20'hfffff)
        state_cycles <= state_cycles + 20'd1;

      if (fail_now) begin
        state        <= IDLE;
        state_cycles <= '0;
        cal_set      <= 1'b0;
        trained      <= 1'b0;
        train_fail   <= 1'b1;
        cause        <= state;
      end else case (state)
        IDLE:
          if (start_pending) begin
            state         <= WAIT;
            state_cycles  <= '0;
            start_pending <= 1'b0;
          end

        // the first offset pass trims at high gain, where the search starts
        WAIT:
          if (wait_over && state_cycles != 0) begin
            state        <= OFFSET;
            state_cycles <= '0;
            cal_set      <= 1'b1;
            gain_low     <= 1'b0;
          end

        OFFSET:
          if (search_finished) begin
            state            <= CTLE;
            state_cycles     <= '0;
            cal_set          <= 1'b0;
            code             <= '0;
            ctle_code        <= '0;
            gain_low         <= 1'b0;
            gain_decided     <= 1'b0;
            phase            <= SETTLE;
            phase_words      <= '0;
            best_valid       <= 1'b0;
            best_eye_running <= '0;
            widest_running   <= '0;
          end

        CTLE:
          if (code_finished) begin
            eye_table[code]        <= code_eye;
            ineligible_table[code] <= code_measured && !code_eligible;
            widest_running         <= widest_eye;
            if (new_best) begin
              best_valid       <= 1'b1;
              best_eye_running <= code_eye;
              best_code        <= code;
              best_tap         <= code_tap;
              best_level       <= code_level;
            end
            phase       <= SETTLE;
            phase_words <= '0;

            if (!pass_ends) begin
              code      <= code + 3'd1;
              ctle_code <= code + 3'd1;
            end else begin
              pass_best_eye <= widest_eye;
              if (pass_accepted) begin
                state        <= OFFSET2;
                state_cycles <= '0;
                cal_set      <= 1'b1;
                ctle_code    <= new_best ? code : best_code;
              end else begin
                code             <= '0;
                ctle_code        <= '0;
                gain_low         <= 1'b0;
                gain_decided     <= 1'b0;
                best_valid       <= 1'b0;
                best_eye_running <= '0;
                widest_running   <= '0;
              end
            end
          end else if (gain_decision) begin
            gain_decided <= 1'b1;
            if (gain_switch) begin
              gain_low    <= 1'b1;
              phase       <= SETTLE;
              phase_words <= '0;
            end else begin
              phase       <= RUNDOWN;
              phase_words <= '0;
              code_tap    <= tap;
              code_level  <= level;
            end
          end else
            case (phase)
              SETTLE:
                if (phase_words == SETTLE_WORDS - 12'd1) begin
                  phase       <= ADAPT;
                  phase_words <= '0;
                end else
                  phase_words <= phase_words + 12'd1;
              // a code that misses the dither test is measured as it stands
              ADAPT:
                if (eq_settled || phase_words == ADAPT_WORDS) begin
                  phase       <= RUNDOWN;
                  phase_words <= '0;
                  code_tap    <= tap;
                  code_level  <= level;
                end else
                  phase_words <= phase_words + 12'd1;
              default:
                phase_words <= phase_words + 12'd1;
            endcase

        OFFSET2:
          if (search_finished) begin
            state        <= LMS;
            state_cycles <= '0;
            cal_set      <= 1'b0;
            phase        <= SETTLE;
            phase_words  <= '0;
          end

        LMS:
          if (phase == SETTLE) begin
            if (phase_words == SETTLE_WORDS - 12'd1) begin
              phase       <= ADAPT;
              phase_words <= '0;
            end else
              phase_words <= phase_words + 12'd1;
          end else if (eq_settled) begin
            state        <= CHECK;
            state_cycles <= '0;
            checking     <= 1'b0;
            phase_words  <= '0;
          end

        CHECK:
          if (!checking) begin
            if (prbs_locked) begin
              checking    <= 1'b1;
              phase_words <= '0;
            end
          end else if (phase_words == CHECK_WORDS) begin
            state        <= DONE;
            state_cycles <= '0;
            trained      <= 1'b1;
          end else
            phase_words <= phase_words + 12'd1;

        default: ;
      endcase
    end

  // the calibration switches close once tap and level hold zero, one cycle
  // into each offset pass
  assign cal            = cal_set && !search_fresh;
  assign best_eye       = pass_best_eye;
  assign eye_selected   = eye_table[eye_select];
  assign eye_ineligible = ineligible_table[eye_select];

endmodule
