`timescale 1ps/1fs

module rnm_lane
  import rnm_params::*;
#(
  // CORNER and CHANNEL are untyped because Icarus 13 passes a parent's parameter on to a string
  // parameter only as a literal
  parameter string PARAMS = "",
  parameter CORNER = "",
  parameter CHANNEL = "pulse_14db",
  parameter string MODE = "sampled",
  parameter real MISMATCH_D_EVEN = 0.0,
  parameter real MISMATCH_D_ODD = 0.0,
  parameter real MISMATCH_E_EVEN = 0.0,
  parameter real MISMATCH_E_ODD = 0.0
) (
  input  logic [15:0] tx_word,
  input  logic [2:0]  ctle_code,
  input  logic [6:0]  dfe_tap,
  input  logic [6:0]  dlev,
  input  logic [5:0]  trim_d_even,
  input  logic [5:0]  trim_d_odd,
  input  logic [5:0]  trim_e_even,
  input  logic [5:0]  trim_e_odd,
  input  logic        cal,
  input  logic        gain_low = 1'b0,
  output logic        clk100,
  output logic [7:0]  rx_data,
  output logic [7:0]  rx_err
);

  localparam real SAMPLE_PS = UI_PS / SAMPLES_PER_UI;
  localparam int CYCLE = 16 * SAMPLES_PER_UI;
  localparam int CURSORS = 64;
  localparam int SLOPES = 8;
  localparam int TABLE = 8 * 256;
  localparam int SETS = 16;
  localparam int RECORD_MAX = PULSE_MAX + 2048;
  localparam int RING = 4096;
  localparam int WORDS = RING / 16;
  localparam int FIRST_BIT = 32;
  localparam real PROBE_AMPLITUDE = 1e-3;
  localparam real INPUT_NOISE = 2e-3;
  localparam real JITTER = 8e-12;
  localparam int DEFAULT_SEED = 1;
  localparam int NORMAL_SCALE = 1000000;
  localparam real STANDARD_DEVIATIONS = 8.0;

  string params_path, params_folder, corner_name, channel_name, mode_name, pulse_path;
  string wave_path, samples_path, pulses_path, cursors_path;
  int wave_file, samples_file;
  bit waveform, ready, noisy;
  logic [2:0] channel_select;
  real mismatch_d_even, mismatch_d_odd, mismatch_e_even, mismatch_e_odd;
  int seed, first_seed;

  // pulse response at the summer output for a +1 bit launched at sample 0, one set for each gain
  // setting and code, indexed {gain_low, ctle_code}
  int record_length;
  real response [0:SETS-1][0:RECORD_MAX-1];
  int delay [0:SETS-1];
  real cursor [0:SETS-1][0:CURSORS-1];
  real slope [0:SETS-1][0:SLOPES-1];
  real noise_rms [0:SETS-1];
  real steepest [0:SETS];
  real table_sum [0:(SETS+1)*TABLE-1];
  real table_slope [0:(SETS+1)*256-1];
  int latency;
  int dumped_setting;

  // bits by index, and the model's view of each bit
  bit [15:0] tx_words [0:WORDS-1];
  bit decided_data [0:RING-1];
  bit decided_error [0:RING-1];
  real sample_value [0:RING-1];

  logic clk200;
  int cycle;
  logic [15:0] pending_data, pending_error;

  // probe chain

  logic probe_clk;
  logic [3:0] probe_phase;
  logic [2:0] probe_code;
  logic probe_low;
  real probe_symbol;
  real probe_channel_out, probe_ctle_out, probe_gain_out, probe_summer_out;

  rnm_channel probe_channel (.clk(probe_clk), .select(channel_select), .phase(probe_phase),
                             .symbol(probe_symbol), .out(probe_channel_out));
  rnm_ctle probe_ctle (.clk(probe_clk), .code(probe_code), .in(probe_channel_out), .out(probe_ctle_out));
  rnm_gain probe_gain (.clk(probe_clk), .in(probe_ctle_out), .low(probe_low), .out(probe_gain_out));
  rnm_summer probe_summer (.clk(probe_clk), .in(probe_gain_out), .tap_code(7'd0), .dfb(1'b0),
                           .out(probe_summer_out));

  // signal chain, clocked only in waveform mode

  // initialised at declaration, which makes no edge at time 0 for the idle chain
  logic sample_clk = 1'b1;
  int sample_index;
  int next_bit;
  logic [3:0] phase;
  real symbol;
  real channel_out, ctle_in, ctle_out, gain_out, summer_even_out, summer_odd_out;
  logic clock_even, clock_odd;
  logic data_even, data_odd, error_even, error_odd;

  assign ctle_in = cal === 1'b1 ? 0.0 : channel_out;

  rnm_channel channel (.clk(sample_clk), .select(channel_select), .phase(phase), .symbol(symbol),
                       .out(channel_out));
  rnm_ctle ctle (.clk(sample_clk), .code(ctle_code), .in(ctle_in), .out(ctle_out));
  rnm_gain gain (.clk(sample_clk), .in(ctle_out), .low(gain_low), .out(gain_out));
  rnm_summer summer_even (.clk(sample_clk), .in(gain_out), .tap_code(dfe_tap), .dfb(data_odd),
                          .out(summer_even_out));
  rnm_summer summer_odd (.clk(sample_clk), .in(gain_out), .tap_code(dfe_tap), .dfb(data_even),
                         .out(summer_odd_out));
  rnm_slicer #(.ERROR_SLICER(0)) slicer_d_even (.clk(clock_even), .in(summer_even_out),
      .trim_code(trim_d_even), .level_code(7'd0), .mismatch(mismatch_d_even), .q(data_even));
  rnm_slicer #(.ERROR_SLICER(0)) slicer_d_odd (.clk(clock_odd), .in(summer_odd_out),
      .trim_code(trim_d_odd), .level_code(7'd0), .mismatch(mismatch_d_odd), .q(data_odd));
  rnm_slicer #(.ERROR_SLICER(1)) slicer_e_even (.clk(clock_even), .in(summer_even_out),
      .trim_code(trim_e_even), .level_code(dlev), .mismatch(mismatch_e_even), .q(error_even));
  rnm_slicer #(.ERROR_SLICER(1)) slicer_e_odd (.clk(clock_odd), .in(summer_odd_out),
      .trim_code(trim_e_odd), .level_code(dlev), .mismatch(mismatch_e_odd), .q(error_odd));

  // start-up

  initial begin
    clk100 = 1'b0;
    clk200 = 1'b0;
    rx_data = 8'd0;
    rx_err = 8'd0;
    pending_data = 16'd0;
    pending_error = 16'd0;
    probe_clk = 1'b0;
    probe_low = 1'b0;
    clock_even = 1'b0;
    clock_odd = 1'b0;
    symbol = 0.0;
    phase = 4'd0;
    for (int index = 0; index < WORDS; index++) tx_words[index] = 16'd0;
    for (int index = 0; index < RING; index++) begin
      decided_data[index] = 1'b0;
      decided_error[index] = 1'b0;
      sample_value[index] = 0.0;
    end

    read_options();
    if (!loaded) load(params_path);
    else if (params_path != source)
      $fatal(1, "%m: parameters already loaded from %s, not %s", source, params_path);
    if (pulse_path != "") begin
      if (!pulse_loaded) load_pulse(pulse_path);
      else if (pulse_path != pulse_source)
        $fatal(1, "%m: user pulse already loaded from %s, not %s", pulse_source, pulse_path);
    end
    if (channel_index(channel_name) < 0)
      $fatal(1, "%m: unknown channel '%s' (%s)", channel_name, channel_list());
    if (channel_index(channel_name) == USER && pulse_path == "")
      $fatal(1, "%m: %s needs a pulse file, given with +rnm_pulse=FILE", channel_name);
    channel_select = channel_index(channel_name);

    measure_pulses();
    build_tables();
    prepare_limiters();
    write_dumps(gain_low === 1'b1);
    if (waveform) begin
      wave_file = $fopen(wave_path, "w");
      if (wave_file == 0) $fatal(1, "%m: cannot write %s", wave_path);
      $fwrite(wave_file, "# time_s summer_even_v summer_odd_v\n");
    end
    if (samples_path != "") begin
      samples_file = $fopen(samples_path, "w");
      if (samples_file == 0) $fatal(1, "%m: cannot write %s", samples_path);
      $fwrite(samples_file, "# bit half summer_v data error\n");
    end
    if (channel_select == USER)
      $display("%m: %s mode, %s from %s, %s, latency %0d cycles", mode_name, channel_name, pulse_path,
               params_path, latency);
    else
      $display("%m: %s mode, %s, %s, latency %0d cycles", mode_name, channel_name, params_path, latency);
    if (waveform)
      $display("%m: no noise or jitter in waveform mode");
    else if (noisy)
      $display("%m: noise %.1f mV rms at the input times the peak gain, jitter %.1f ps rms, seed %0d",
               INPUT_NOISE * 1e3, JITTER * 1e12, first_seed);
    else
      $display("%m: noise and jitter off");
    ready = 1'b1;
  end

  task automatic read_options();
    string given_channel;
    params_path = PARAMS;
    params_folder = PARAMS_DIR;
    corner_name = CORNER;
    channel_name = CHANNEL;
    mode_name = MODE;
    pulse_path = "";
    first_seed = DEFAULT_SEED;
    wave_path = "rnm_wave.txt";
    samples_path = "";
    pulses_path = "";
    cursors_path = "";
    mismatch_d_even = MISMATCH_D_EVEN;
    mismatch_d_odd = MISMATCH_D_ODD;
    mismatch_e_even = MISMATCH_E_EVEN;
    mismatch_e_odd = MISMATCH_E_ODD;
    void'($value$plusargs("rnm_params_dir=%s", params_folder));
    void'($value$plusargs("rnm_corner=%s", corner_name));
    if (corner_name != "") params_path = {params_folder, "/params_", corner_name, ".txt"};
    else if (params_path == "") params_path = {params_folder, "/params_tt.txt"};
    void'($value$plusargs("rnm_params=%s", params_path));

    // a pulse file selects the user slot, and no other channel may be named with it
    void'($value$plusargs("rnm_pulse=%s", pulse_path));
    if ($value$plusargs("rnm_channel=%s", given_channel)) channel_name = given_channel;
    else if (pulse_path != "") channel_name = channel_key(USER);
    if (pulse_path != "" && channel_name != channel_key(USER))
      $fatal(1, "%m: +rnm_pulse=%s given with channel %s", pulse_path, channel_name);

    void'($value$plusargs("rnm_seed=%d", first_seed));
    noisy = !$test$plusargs("rnm_noiseless");
    seed = first_seed;
    void'($value$plusargs("rnm_mode=%s", mode_name));
    void'($value$plusargs("rnm_wave=%s", wave_path));
    void'($value$plusargs("rnm_samples=%s", samples_path));
    void'($value$plusargs("rnm_pulses=%s", pulses_path));
    void'($value$plusargs("rnm_cursors=%s", cursors_path));
    void'($value$plusargs("rnm_mismatch_d_even=%f", mismatch_d_even));
    void'($value$plusargs("rnm_mismatch_d_odd=%f", mismatch_d_odd));
    void'($value$plusargs("rnm_mismatch_e_even=%f", mismatch_e_even));
    void'($value$plusargs("rnm_mismatch_e_odd=%f", mismatch_e_odd));
    if (mode_name == "waveform") waveform = 1'b1;
    else if (mode_name != "sampled")
      $fatal(1, "%m: unknown mode '%s' (sampled or waveform)", mode_name);
  endtask

  // pulse measurement

  // The probe chain has its own clock at 1 fs a phase, so the start-up costs well under 0.1 ns of
  // simulated time and never disturbs the signal chain's filter states.
  task automatic probe_tick(input real value, input int index);
    probe_symbol = value;
    probe_phase = index % SAMPLES_PER_UI;
    #0.001 probe_clk = 1'b1;
    #0.001 probe_clk = 1'b0;
  endtask

  function automatic real slowest_pole();
    real lowest = gain_fp < summer_fp ? gain_fp : summer_fp;
    if (gain_low_fp < lowest) lowest = gain_low_fp;
    for (int code = 0; code < 8; code++) begin
      if (ctle_fp1[code] < lowest) lowest = ctle_fp1[code];
      if (ctle_fp2[code] < lowest) lowest = ctle_fp2[code];
    end
    return lowest;
  endfunction

  // largest input that any bit pattern can reach, from the probe traces of one code
  real trace [0:2][0:RECORD_MAX-1];

  function automatic real worst_case(input int node);
    real worst = 0.0, total;
    for (int offset = 0; offset < SAMPLES_PER_UI; offset++) begin
      total = 0.0;
      for (int index = offset; index < record_length; index += SAMPLES_PER_UI)
        total += trace[node][index] < 0.0 ? -trace[node][index] : trace[node][index];
      if (total > worst) worst = total;
    end
    return worst;
  endfunction

  function automatic real response_at(input int set, input int index);
    return index >= 0 && index < record_length ? response[set][index] : 0.0;
  endfunction

  task automatic measure_pulses();
    int settle, peak, index, longest;
    real baseline, largest;
    real channel_worst, gain_worst, summer_worst;

    settle = $rtoi(20.0 / (2.0 * PI * slowest_pole() * SAMPLE_PERIOD));
    settle = SAMPLES_PER_UI * (settle / SAMPLES_PER_UI + 8);
    record_length = SAMPLES_PER_UI * ((pulse_length[channel_select] + settle) / SAMPLES_PER_UI + 1);
    if (record_length > RECORD_MAX) record_length = RECORD_MAX;
    longest = 0;

    for (int set = 0; set < SETS; set++) begin
      probe_low = set >= 8;
      probe_code = set % 8;
      for (index = 0; index < settle; index++) probe_tick(0.0, index);
      baseline = probe_summer_out;
      for (index = 0; index < record_length; index++) begin
        probe_tick(index < SAMPLES_PER_UI ? PROBE_AMPLITUDE : 0.0, index);
        trace[0][index] = probe_channel_out / PROBE_AMPLITUDE;
        trace[1][index] = probe_ctle_out / PROBE_AMPLITUDE;
        trace[2][index] = probe_gain_out / PROBE_AMPLITUDE;
        response[set][index] = (probe_summer_out - baseline) / PROBE_AMPLITUDE;
      end

      // an inverting chain keeps its sign, so the peak is taken on the magnitude
      peak = SAMPLES_PER_UI;
      largest = 0.0;
      for (index = SAMPLES_PER_UI; index < record_length; index++)
        if (response[set][index] > largest || -response[set][index] > largest) begin
          largest = response[set][index] < 0.0 ? -response[set][index] : response[set][index];
          peak = index;
        end
      delay[set] = peak;
      if (peak > longest) longest = peak;
      for (int position = 0; position < CURSORS; position++) begin
        index = peak + SAMPLES_PER_UI * (position - 1);
        cursor[set][position] = index < record_length ? response[set][index] : 0.0;
      end
      for (int position = 0; position < SLOPES; position++) begin
        index = peak + SAMPLES_PER_UI * (position - 1);
        slope[set][position] = (response_at(set, index + 1) - response_at(set, index - 1))
                               / (2.0 * SAMPLE_PERIOD);
      end
      noise_rms[set] = INPUT_NOISE * peak_gain(set % 8, set >= 8);

      // the low-gain lines leave out the noise, so that a search for "code N ... noise" finds
      // the high-gain set alone
      channel_worst = worst_case(0);
      gain_worst = worst_case(1);
      summer_worst = worst_case(2);
      if (set < 8)
        $display("%m: code %0d phase %0d/16 delay %.3f ns h-1 %.1f h0 %.1f h1 %.1f h2 %.1f mV, noise %.3f mV",
                 set, peak % SAMPLES_PER_UI, peak * SAMPLE_PERIOD * 1e9, cursor[set][0] * 1e3,
                 cursor[set][1] * 1e3, cursor[set][2] * 1e3, cursor[set][3] * 1e3,
                 noise_rms[set] * 1e3);
      else
        $display("%m: low gain, code %0d phase %0d/16 delay %.3f ns h-1 %.1f h0 %.1f h1 %.1f h2 %.1f mV",
                 set % 8, peak % SAMPLES_PER_UI, peak * SAMPLE_PERIOD * 1e9, cursor[set][0] * 1e3,
                 cursor[set][1] * 1e3, cursor[set][2] * 1e3, cursor[set][3] * 1e3);
      if (channel_worst > ctle_range || gain_worst > gain_range || summer_worst > summer_range)
        $display("%m: %scode %0d worst-case ctle, gain, summer inputs %.3f, %.3f, %.3f V, ranges %.3f, %.3f, %.3f V",
                 set < 8 ? "" : "low gain, ", set % 8, channel_worst, gain_worst, summer_worst,
                 ctle_range, gain_range, summer_range);
    end
    probe_low = 1'b0;

    // the last bit of a word is read two UI after its sampling instant, half a sample late
    latency = (longest + 17 * SAMPLES_PER_UI + CYCLE) / CYCLE;
  endtask

  // table_sum[(set * 8 + group) * 256 + byte] sums eight cursors signed by the bits of byte.
  // table_slope[set * 256 + byte] does the same for the slopes of h-1 to h6 only, because those
  // of the later cursors are a few uV/ps. Block SETS is all zero and stands in for every set
  // while cal is set.
  task automatic build_tables();
    int base, half;
    for (int set = 0; set <= SETS; set++)
      for (int group = 0; group < 8; group++) begin
        base = (set * 8 + group) * 256;
        table_sum[base] = 0.0;
        if (set < SETS)
          for (int position = 0; position < 8; position++)
            table_sum[base] -= cursor[set][8 * group + position];
        for (int position = 0; position < 8; position++) begin
          half = 1 << position;
          for (int value = 0; value < half; value++)
            table_sum[base + half + value] = table_sum[base + value]
                                             + (set < SETS ? 2.0 * cursor[set][8 * group + position] : 0.0);
        end
      end

    for (int set = 0; set <= SETS; set++) begin
      base = set * 256;
      table_slope[base] = 0.0;
      steepest[set] = 0.0;
      if (set < SETS)
        for (int position = 0; position < SLOPES; position++) begin
          table_slope[base] -= slope[set][position];
          steepest[set] += slope[set][position] < 0.0 ? -slope[set][position] : slope[set][position];
        end
      for (int position = 0; position < SLOPES; position++) begin
        half = 1 << position;
        for (int value = 0; value < half; value++)
          table_slope[base + half + value] = table_slope[base + value]
                                             + (set < SETS ? 2.0 * slope[set][position] : 0.0);
      end
    end
  endtask

  // dumps

  // The dumps hold the eight codes of one gain setting and are written again when the setting
  // changes, so that after a run they hold the setting that training left in force.
  task automatic write_dumps(input bit setting);
    dumped_setting = setting;
    if (pulses_path != "") write_pulses(setting);
    if (cursors_path != "") write_cursors(setting);
  endtask

  always @(gain_low)
    if (ready && ^gain_low !== 1'bx && gain_low != dumped_setting) write_dumps(gain_low);

  task automatic write_pulses(input bit setting);
    int file = $fopen(pulses_path, "w");
    if (file == 0) $fatal(1, "%m: cannot write %s", pulses_path);
    $fwrite(file, "# summer output (V) for a +1 bit launched at t = 0, %s, %s, gain_low %0d\n",
            channel_name, params_path, setting);
    $fwrite(file, "# time_s code0 code1 code2 code3 code4 code5 code6 code7\n");
    for (int index = 0; index < record_length; index++) begin
      $fwrite(file, "%.10e", index * SAMPLE_PERIOD);
      for (int code = 0; code < 8; code++) $fwrite(file, " %.8e", response[8 * setting + code][index]);
      $fwrite(file, "\n");
    end
    $fclose(file);
  endtask

  task automatic write_cursors(input bit setting);
    int file = $fopen(cursors_path, "w");
    int set;
    if (file == 0) $fatal(1, "%m: cannot write %s", cursors_path);
    $fwrite(file, "# cursors (V) at the summer output, %s, %s, gain_low %0d\n", channel_name, params_path,
            setting);
    $fwrite(file, "# code phase delay_samples delay_s h-1 h0 h1 ... h%0d\n", CURSORS - 2);
    for (int code = 0; code < 8; code++) begin
      set = 8 * setting + code;
      $fwrite(file, "%0d %0d %0d %.10e", code, delay[set] % SAMPLES_PER_UI, delay[set],
              delay[set] * SAMPLE_PERIOD);
      for (int position = 0; position < CURSORS; position++) $fwrite(file, " %.8e", cursor[set][position]);
      $fwrite(file, "\n");
    end
    $fclose(file);
  endtask

  // clocks and words

  // clk200 rises midway between clk100 edges, and the bytes change on it. Edges are placed on
  // absolute times so that the start-up's probe does not shift them.
  initial begin
    wait (ready);
    for (int edge_index = 1; ; edge_index++) begin
      #(2500.0 * edge_index - $realtime);
      case (edge_index % 4)
        1: begin
          clk200 = 1'b1;
          rx_data = pending_data[7:0];
          rx_err = pending_error[7:0];
        end
        2: begin
          clk200 = 1'b0;
          clk100 = 1'b0;
        end
        3: begin
          clk200 = 1'b1;
          rx_data = pending_data[15:8];
          rx_err = pending_error[15:8];
        end
        0: begin
          clk200 = 1'b0;
          cycle++;
          clk100 = 1'b1;
        end
      endcase
    end
  end

  // tx_word taken here is sent in the next cycle, bit 0 first
  always @(posedge clk100) begin
    if (^tx_word === 1'bx) fail($sformatf("%m"), $sformatf("tx_word %b unknown", tx_word));
    tx_words[(cycle + 1) % WORDS] = tx_word;

    if (cycle - latency >= FIRST_BIT / 16) begin
      if (waveform) collect_word(cycle - latency);
      else evaluate_word(cycle - latency);
    end
  end

  task automatic collect_word(input int word_index);
    for (int position = 0; position < 16; position++) begin
      pending_data[position] = decided_data[(16 * word_index + position) % RING];
      pending_error[position] = decided_error[(16 * word_index + position) % RING];
    end
  endtask

  // sampled mode

  bit [63:0] history;
  bit [31:0] word_pair;
  bit last_data;
  int base, slope_base, bit_index;
  real tap_value, summed, output_value;
  real ctle_value, gain_value, summer_value, data_margin, error_margin, shift;
  real referred, reach, active_a0, active_limit, active_exponent;
  real referred_set [0:1];
  real reach_set [0:1];
  bit active_setting;
  real noise_scale, draw_reach;
  real threshold_data [0:1];
  real threshold_error [0:1];

  // reach is the largest linear sum that keeps the gain stage and the summer within their ranges
  task automatic prepare_limiters();
    real chained, a0;
    for (int low = 0; low < 2; low++) begin
      a0 = stage_a0(low);
      if (a0 == 0.0 || summer_a0 == 0.0)
        $fatal(1, "%m: gain and summer a0 must not be zero");
      referred_set[low] = 1.0 / (a0 * summer_a0);
      reach_set[low] = limiter_inverse(gain_range, ctle_limit, ctle_exponent);
      chained = limiter_inverse(limiter_inverse(summer_range, stage_limit(low), stage_exponent(low))
                                / (a0 < 0.0 ? -a0 : a0), ctle_limit, ctle_exponent);
      if (chained < reach_set[low]) reach_set[low] = chained;
      reach_set[low] = reach_set[low] / (referred_set[low] < 0.0 ? -referred_set[low] : referred_set[low]);
    end
  endtask

  // The cursors give the linear summer output at the sampling instant. The three limiters are
  // then applied to it in turn, referred back through the gains that follow each one, which
  // treats the gain stage's and summer's poles as fast beside the pulse. Without them the two
  // modes differed by 15% of h0 on the 14 dB test channel, with them by about 1.5%.
  // The task is static because automatic variables cost vvp about a third more time here.
  task evaluate_word(input int word_index);
    word_pair = {tx_words[(word_index + 1) % WORDS], tx_words[word_index % WORDS]};
    if (word_index == FIRST_BIT / 16) history = {63'd0, word_pair[0]};
    if (^{ctle_code, dfe_tap, dlev, trim_d_even, trim_d_odd, trim_e_even, trim_e_odd, cal, gain_low} === 1'bx) begin
      fail($sformatf("%m"), "a code, cal or gain_low is unknown");
      active_setting = 1'b0;
      base = SETS * TABLE;
      slope_base = SETS * 256;
      tap_value = 0.0;
      noise_scale = 0.0;
    end else begin
      active_setting = gain_low;
      base = (cal ? SETS : {gain_low, ctle_code}) * TABLE;
      slope_base = (cal ? SETS : {gain_low, ctle_code}) * 256;
      tap_value = tap[dfe_tap];
      noise_scale = noise_rms[{gain_low, ctle_code}] / NORMAL_SCALE;
    end
    referred = referred_set[active_setting];
    reach = reach_set[active_setting];
    active_a0 = stage_a0(active_setting);
    active_limit = stage_limit(active_setting);
    active_exponent = stage_exponent(active_setting);
    draw_reach = STANDARD_DEVIATIONS * $sqrt((noise_scale * NORMAL_SCALE) ** 2
                                             + (JITTER * steepest[base / TABLE]) ** 2);
    threshold_data[0] = slicer_d_even.threshold;
    threshold_data[1] = slicer_d_odd.threshold;
    threshold_error[0] = slicer_e_even.threshold;
    threshold_error[1] = slicer_e_odd.threshold;

    for (int position = 0; position < 16; position++) begin
      bit_index = 16 * word_index + position;
      history = {history[62:0], word_pair[position + 1]};
      summed = table_sum[base + history[7:0]] + table_sum[base + 256 + history[15:8]]
               + table_sum[base + 512 + history[23:16]] + table_sum[base + 768 + history[31:24]]
               + table_sum[base + 1024 + history[39:32]] + table_sum[base + 1280 + history[47:40]]
               + table_sum[base + 1536 + history[55:48]] + table_sum[base + 1792 + history[63:56]];
      ctle_value = limiter(referred * summed, ctle_limit, ctle_exponent);
      gain_value = limiter(active_a0 * ctle_value, active_limit, active_exponent);
      if (summed > reach || summed < -reach)
        fail($sformatf("%m"), $sformatf("bit %0d puts %.4f V into the gain stage and %.4f V into the summer",
                                         bit_index, ctle_value, gain_value));
      summer_value = limiter(summer_a0 * gain_value, summer_limit, summer_exponent);
      output_value = summer_value - (last_data ? tap_value : -tap_value);
      data_margin = output_value - threshold_data[position & 1];
      error_margin = output_value - threshold_error[position & 1];

      // Noise and jitter are drawn only near a threshold, since farther out they cannot change a
      // decision. The jitter moves the linear sum by its slope, carried through the limiters.
      if (noisy && (data_margin < draw_reach && data_margin > -draw_reach
                    || error_margin < draw_reach && error_margin > -draw_reach)) begin
        shift = JITTER / NORMAL_SCALE * $dist_normal(seed, 0, NORMAL_SCALE)
                * table_slope[slope_base + history[7:0]]
                * limiter_slope(referred * summed, ctle_limit, ctle_exponent)
                * limiter_slope(active_a0 * ctle_value, active_limit, active_exponent)
                * limiter_slope(summer_a0 * gain_value, summer_limit, summer_exponent);
        data_margin += shift + noise_scale * $dist_normal(seed, 0, NORMAL_SCALE);
        error_margin += shift + noise_scale * $dist_normal(seed, 0, NORMAL_SCALE);
      end
      last_data = data_margin > 0.0;
      pending_data[position] = last_data;
      pending_error[position] = error_margin > 0.0;
      sample_value[bit_index & (RING - 1)] = output_value;
    end

    if (samples_file != 0)
      for (int position = 0; position < 16; position++)
        $fwrite(samples_file, "%0d %0d %.6e %0d %0d\n", 16 * word_index + position, position & 1,
                sample_value[(16 * word_index + position) & (RING - 1)], pending_data[position],
                pending_error[position]);
  endtask

  // waveform mode

  initial begin
    wait (ready);
    if (waveform) begin
      // the chain starts once the logic drives known codes, which is some cycles after reset
      wait (^{ctle_code, dfe_tap, dlev, trim_d_even, trim_d_odd, trim_e_even, trim_e_odd, gain_low} !== 1'bx);
      sample_index = $rtoi($realtime / SAMPLE_PS) + 1;
      next_bit = sample_index / SAMPLES_PER_UI + 1;
      if (next_bit < FIRST_BIT) next_bit = FIRST_BIT;
      forever begin
        #((sample_index + 0.5) * SAMPLE_PS - $realtime) sample_clk = 1'b0;
        sample_step();
        #((sample_index + 1) * SAMPLE_PS - $realtime) sample_clk = 1'b1;
        sample_index++;
      end
    end
  end

  // Runs half a sample after each update of the chain. A slicer clock rises on the sample at
  // the pulse peak of the present code, and each half's decision is read when its next clock
  // rises, two UI later, since the slicer holds it from clock_to_q until then.
  task automatic sample_step();
    int half, next_sample;
    real value;

    clock_even = 1'b0;
    clock_odd = 1'b0;
    if (^{gain_low, ctle_code} !== 1'bx && sample_index >= SAMPLES_PER_UI * next_bit + delay[{gain_low, ctle_code}]) begin
      half = next_bit % 2;
      value = half ? summer_odd_out : summer_even_out;
      sample_value[next_bit % RING] = value;
      if (next_bit >= FIRST_BIT + 2) begin
        decided_data[(next_bit - 2) % RING] = half ? data_odd : data_even;
        decided_error[(next_bit - 2) % RING] = half ? error_odd : error_even;
        if (samples_file != 0)
          $fwrite(samples_file, "%0d %0d %.6e %0d %0d\n", next_bit - 2, half,
                  sample_value[(next_bit - 2) % RING], decided_data[(next_bit - 2) % RING],
                  decided_error[(next_bit - 2) % RING]);
      end
      if (half) clock_odd = 1'b1;
      else clock_even = 1'b1;
      next_bit++;
    end

    $fwrite(wave_file, "%.10e %.6e %.6e\n", sample_index * SAMPLE_PERIOD, summer_even_out, summer_odd_out);

    next_sample = sample_index + 1;
    phase = next_sample % SAMPLES_PER_UI;
    if (phase == 0)
      symbol = next_sample / SAMPLES_PER_UI < FIRST_BIT ? 0.0
               : (tx_words[next_sample / CYCLE % WORDS][next_sample / SAMPLES_PER_UI % 16] ? 1.0 : -1.0);
  endtask

  final begin
    if (wave_file != 0) $fclose(wave_file);
    if (samples_file != 0) $fclose(samples_file);
    if (failures != 0) $fatal(1, "rnm_lane: %0d model assertion failures", failures);
  end

endmodule
