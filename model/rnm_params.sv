`timescale 1ps/1fs

package rnm_params;

  localparam real UI_PS = 625.0;
  localparam real UI = UI_PS * 1e-12;
  localparam int SAMPLES_PER_UI = 16;
  localparam real SAMPLE_PERIOD = UI / SAMPLES_PER_UI;
  localparam real PI = 3.14159265358979323846;
  localparam int CHANNELS = 8;
  localparam int USER = CHANNELS - 1;
  localparam int PULSE_MAX = 8192;
  localparam int KEYS = 28;
  localparam int PULSE_KEYS = 3;
  localparam int REPORT_LIMIT = 10;

  // a full path given at compile time lets the model run from any folder
`ifdef RNM_PARAMS_DIR
  localparam string PARAMS_DIR = `RNM_PARAMS_DIR;
`else
  localparam string PARAMS_DIR = "model/params";
`endif

  bit loaded, pulse_loaded;
  string source, pulse_source;

  int corner_index;
  real vdd;
  int pulse_length [0:CHANNELS-1];
  real pulse [0:CHANNELS-1][0:PULSE_MAX-1];
  real ctle_a0 [0:7];
  real ctle_fz [0:7];
  real ctle_fp1 [0:7];
  real ctle_fp2 [0:7];
  real ctle_delay [0:7];
  real ctle_limit, ctle_exponent, ctle_range;
  real gain_a0, gain_fp, gain_limit, gain_exponent, gain_range;
  real gain_low_a0, gain_low_fp, gain_low_limit, gain_low_exponent;
  real summer_a0, summer_fp, summer_limit, summer_exponent, summer_range;
  real tap [0:127];
  real slicer_offset;
  real trim [0:63];
  real level [0:127];
  real clock_to_q;

  int failures;

  real record [0:PULSE_MAX-1];
  bit seen [0:KEYS-1];

  // the family and the channel beyond reach, as the characterisation names them, then the user slot
  function automatic string channel_key(input int index);
    case (index)
      0: return "pulse_02db";
      1: return "pulse_05db";
      2: return "pulse_08db";
      3: return "pulse_11db";
      4: return "pulse_14db";
      5: return "pulse_17db";
      6: return "pulse_30db";
      7: return "pulse_user";
      default: return "";
    endcase
  endfunction

  function automatic int channel_index(input string name);
    for (int index = 0; index < CHANNELS; index++)
      if (channel_key(index) == name) return index;
    return -1;
  endfunction

  function automatic string channel_list();
    string names = channel_key(0);
    for (int index = 1; index < CHANNELS; index++) names = {names, ", ", channel_key(index)};
    return names;
  endfunction

  function automatic string key_name(input int index);
    if (index >= 3 && index < 3 + USER) return channel_key(index - 3);
    case (index)
      0: return "corner_index";
      1: return "vdd";
      2: return "samples_per_ui";
      10: return "ctle";
      11: return "ctle_limit";
      12: return "ctle_range";
      13: return "gain";
      14: return "gain_range";
      15: return "summer";
      16: return "summer_range";
      17: return "tap";
      18: return "slicer_offset";
      19: return "trim";
      20: return "level";
      21: return "clock_to_q";
      22: return "ctle_exponent";
      23: return "gain_exponent";
      24: return "summer_exponent";
      25: return "gain_low";
      26: return "gain_low_exponent";
      27: return "ctle_delay";
      default: return "";
    endcase
  endfunction

  function automatic int key_index(input string key);
    for (int index = 0; index < KEYS; index++)
      if (key_name(index) == key) return index;
    return -1;
  endfunction

  // Every section is discretised by the bilinear transform prewarped at 800 MHz, so the model
  // matches the analytic response exactly at dc and at the data's Nyquist frequency, where the
  // boost is specified. On the test codes it stays within 0.02 dB up to 1.6 GHz.
  localparam real PREWARP = 800e6;

  // (1 + s/wz) / (1 + s/wp) as y[n] = b0 x[n] + b1 x[n-1] - a1 y[n-1], with no zero for zero = 0
  task automatic section(input real zero, input real pole, output real b0, output real b1,
                         output real a1);
    real scale, zero_ratio, pole_ratio;
    if (pole <= 0.0)
      $fatal(1, "rnm_params: pole at %g Hz is not positive", pole);
    scale = PREWARP / $tan(PI * PREWARP * SAMPLE_PERIOD);
    zero_ratio = zero > 0.0 ? scale / zero : 0.0;
    pole_ratio = scale / pole;
    b0 = (1.0 + zero_ratio) / (1.0 + pole_ratio);
    b1 = (1.0 - zero_ratio) / (1.0 + pole_ratio);
    a1 = (1.0 - pole_ratio) / (1.0 + pole_ratio);
  endtask

  // a delay as the all-pass (1 - s tau/2) / (1 + s tau/2), in the same form, which passes a zero
  // delay unchanged
  task automatic delay_section(input real delay, output real b0, output real b1, output real a1);
    real pole_ratio;
    if (delay == 0.0) begin
      b0 = 1.0;
      b1 = 0.0;
      a1 = 0.0;
    end else begin
      pole_ratio = PREWARP / $tan(PI * PREWARP * SAMPLE_PERIOD) * PI * delay;
      b0 = (1.0 - pole_ratio) / (1.0 + pole_ratio);
      b1 = 1.0;
      a1 = b0;
    end
  endtask

  // the gain stage's parameters at one setting, low = 1 for low gain
  function automatic real stage_a0(input bit low);
    return low ? gain_low_a0 : gain_a0;
  endfunction

  function automatic real stage_fp(input bit low);
    return low ? gain_low_fp : gain_fp;
  endfunction

  function automatic real stage_limit(input bit low);
    return low ? gain_low_limit : gain_limit;
  endfunction

  function automatic real stage_exponent(input bit low);
    return low ? gain_low_exponent : gain_exponent;
  endfunction

  // |H(f)| from the CTLE input to the summer output, as in the statistical eye
  function automatic real front_end_gain(input int code, input bit low, input real frequency);
    real magnitude;
    magnitude = ctle_a0[code] * stage_a0(low) * summer_a0;
    if (magnitude < 0.0) magnitude = -magnitude;
    return magnitude * $sqrt((1.0 + (frequency / ctle_fz[code]) ** 2)
                             / ((1.0 + (frequency / ctle_fp1[code]) ** 2)
                                * (1.0 + (frequency / ctle_fp2[code]) ** 2)
                                * (1.0 + (frequency / stage_fp(low)) ** 2)
                                * (1.0 + (frequency / summer_fp) ** 2)));
  endfunction

  // Largest |H| over 200 points a decade from four decades below the lowest corner to four above
  // the highest, with dc, then refined by golden section between the best point's neighbours.
  function automatic real peak_gain(input int code, input bit low);
    localparam real GOLDEN = 0.6180339887498949;
    real corners [0:4];
    real lowest, highest, first, span, value, peak, left, right, inner_left, inner_right;
    int points, best;

    corners = '{ctle_fz[code], ctle_fp1[code], ctle_fp2[code], stage_fp(low), summer_fp};
    lowest = corners[0];
    highest = corners[0];
    foreach (corners[index]) begin
      if (corners[index] < lowest) lowest = corners[index];
      if (corners[index] > highest) highest = corners[index];
    end
    first = $log10(lowest / 1e4);
    span = $log10(highest * 1e4) - first;
    points = $rtoi($ceil(span * 200.0)) + 1;

    best = 0;
    peak = 0.0;
    for (int index = 0; index < points; index++) begin
      value = front_end_gain(code, low, 10.0 ** (first + span * index / (points - 1)));
      if (value > peak) begin
        peak = value;
        best = index;
      end
    end

    if (best > 0 && best < points - 1) begin
      left = first + span * (best - 1) / (points - 1);
      right = first + span * (best + 1) / (points - 1);
      while (right - left > 1e-7) begin
        inner_left = right - GOLDEN * (right - left);
        inner_right = left + GOLDEN * (right - left);
        if (front_end_gain(code, low, 10.0 ** inner_left) > front_end_gain(code, low, 10.0 ** inner_right))
          right = inner_right;
        else
          left = inner_left;
      end
      value = front_end_gain(code, low, 10.0 ** (0.5 * (left + right)));
      if (value > peak) peak = value;
    end
    value = front_end_gain(code, low, 0.0);
    return value > peak ? value : peak;
  endfunction

  // L sign(x) tanh(|x / L|^p)^(1/p), which is L tanh(x / L) at p = 1
  function automatic real limiter(input real x, input real limit, input real exponent);
    real magnitude;
    magnitude = (x < 0.0 ? -x : x) / limit;
    if (magnitude == 0.0) return 0.0;
    magnitude = limit * $tanh(magnitude ** exponent) ** (1.0 / exponent);
    return x < 0.0 ? -magnitude : magnitude;
  endfunction

  // largest |x| whose limiter output stays within amplitude, 1e30 at or beyond the limit
  function automatic real limiter_inverse(input real amplitude, input real limit, input real exponent);
    if (amplitude >= limit) return 1e30;
    return limit * $atanh((amplitude / limit) ** exponent) ** (1.0 / exponent);
  endfunction

  // d limiter / dx, which is (y / x)^(1 - p) (1 - tanh(|x / L|^p)^2)
  function automatic real limiter_slope(input real x, input real limit, input real exponent);
    real magnitude, squashed;
    magnitude = (x < 0.0 ? -x : x) / limit;
    if (magnitude == 0.0) return 1.0;
    squashed = $tanh(magnitude ** exponent);
    return (squashed ** (1.0 / exponent) / magnitude) ** (1.0 - exponent) * (1.0 - squashed * squashed);
  endfunction

  task automatic fail(input string where, input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $error("%s: %s", where, message);
    else if (failures == REPORT_LIMIT + 1)
      $display("rnm_params: further model assertion failures are counted, not printed");
  endtask

  task automatic read_numbers(input int fd, input string path, input string key, input int count);
    int status;
    for (int index = 0; index < count; index++) begin
      status = $fscanf(fd, "%f", record[index]);
      if (status != 1)
        $fatal(1, "rnm_params: short record '%s' in %s (%0d of %0d numbers)", key, path, index, count);
    end
  endtask

  // counted records start with their length, which must match when it is fixed
  task automatic read_count(input int fd, input string path, input string key, input int expected,
                            output int count);
    real value;
    int status;
    status = $fscanf(fd, "%f", value);
    if (status != 1)
      $fatal(1, "rnm_params: short record '%s' in %s (no count)", key, path);
    count = $rtoi(value);
    if (count != value || count < 1)
      $fatal(1, "rnm_params: bad count %g for '%s' in %s", value, key, path);
    if (expected > 0 && count != expected)
      $fatal(1, "rnm_params: '%s' in %s has %0d values, %0d expected", key, path, count, expected);
    if (count > PULSE_MAX)
      $fatal(1, "rnm_params: '%s' in %s is longer than %0d values", key, path, PULSE_MAX);
  endtask

  // the next key of a record file, past comment lines; 0 at the end of the file
  task automatic next_key(input int fd, output string key, output bit found);
    string rest;
    found = 0;
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key[0] != "#") begin
        found = 1;
        return;
      end
      void'($fgets(rest, fd));
    end
  endtask

  task automatic load(input string path);
    int fd, index, count, channel;
    string key;
    bit found;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "rnm_params: cannot open parameter file '%s'", path);
    for (index = 0; index < KEYS; index++) seen[index] = 0;

    forever begin
      next_key(fd, key, found);
      if (!found) break;

      index = key_index(key);
      if (index < 0)
        $fatal(1, "rnm_params: unknown key '%s' in %s", key, path);
      if (seen[index])
        $fatal(1, "rnm_params: key '%s' appears twice in %s", key, path);
      seen[index] = 1;

      if (channel_index(key) >= 0 && channel_index(key) != USER) begin
        channel = channel_index(key);
        read_count(fd, path, key, 0, count);
        read_numbers(fd, path, key, count);
        pulse_length[channel] = count;
        for (int sample = 0; sample < count; sample++) pulse[channel][sample] = record[sample];
      end else if (key == "ctle") begin
        read_count(fd, path, key, 8, count);
        read_numbers(fd, path, key, 32);
        for (int code = 0; code < 8; code++) begin
          ctle_a0[code] = record[4 * code];
          ctle_fz[code] = record[4 * code + 1];
          ctle_fp1[code] = record[4 * code + 2];
          ctle_fp2[code] = record[4 * code + 3];
        end
      end else if (key == "ctle_delay") begin
        read_count(fd, path, key, 8, count);
        read_numbers(fd, path, key, 8);
        for (int code = 0; code < 8; code++) ctle_delay[code] = record[code];
      end else if (key == "gain" || key == "gain_low" || key == "summer") begin
        read_numbers(fd, path, key, 3);
        if (key == "gain") begin
          gain_a0 = record[0];
          gain_fp = record[1];
          gain_limit = record[2];
        end else if (key == "gain_low") begin
          gain_low_a0 = record[0];
          gain_low_fp = record[1];
          gain_low_limit = record[2];
        end else begin
          summer_a0 = record[0];
          summer_fp = record[1];
          summer_limit = record[2];
        end
      end else if (key == "tap" || key == "level") begin
        read_count(fd, path, key, 128, count);
        read_numbers(fd, path, key, 128);
        for (int code = 0; code < 128; code++)
          if (key == "tap") tap[code] = record[code];
          else level[code] = record[code];
      end else if (key == "trim") begin
        read_count(fd, path, key, 64, count);
        read_numbers(fd, path, key, 64);
        for (int code = 0; code < 64; code++) trim[code] = record[code];
      end else begin
        read_numbers(fd, path, key, 1);
        if (key == "corner_index") corner_index = $rtoi(record[0]);
        else if (key == "vdd") vdd = record[0];
        else if (key == "samples_per_ui" && record[0] != SAMPLES_PER_UI)
          $fatal(1, "rnm_params: samples_per_ui is %g in %s, the model needs %0d",
                 record[0], path, SAMPLES_PER_UI);
        else if (key == "ctle_limit") ctle_limit = record[0];
        else if (key == "ctle_exponent") ctle_exponent = record[0];
        else if (key == "gain_exponent") gain_exponent = record[0];
        else if (key == "gain_low_exponent") gain_low_exponent = record[0];
        else if (key == "summer_exponent") summer_exponent = record[0];
        else if (key == "ctle_range") ctle_range = record[0];
        else if (key == "gain_range") gain_range = record[0];
        else if (key == "summer_range") summer_range = record[0];
        else if (key == "slicer_offset") slicer_offset = record[0];
        else if (key == "clock_to_q") clock_to_q = record[0];
      end
    end
    $fclose(fd);

    for (index = 0; index < KEYS; index++)
      if (!seen[index])
        $fatal(1, "rnm_params: key '%s' missing in %s", key_name(index), path);
    if (ctle_limit <= 0.0 || gain_limit <= 0.0 || gain_low_limit <= 0.0 || summer_limit <= 0.0)
      $fatal(1, "rnm_params: a limiter amplitude in %s is not positive", path);
    if (ctle_exponent <= 0.0 || gain_exponent <= 0.0 || gain_low_exponent <= 0.0
        || summer_exponent <= 0.0)
      $fatal(1, "rnm_params: a limiter exponent in %s is not positive", path);
    for (int code = 0; code < 8; code++)
      if (ctle_delay[code] < 0.0 || ctle_delay[code] >= UI)
        $fatal(1, "rnm_params: ctle_delay of code %0d in %s is %g s, outside 0 to one UI", code, path,
               ctle_delay[code]);

    source = path;
    loaded = 1;
  endtask

  function automatic string pulse_key(input int index);
    case (index)
      0: return "corner_index";
      1: return "samples_per_ui";
      2: return channel_key(USER);
      default: return "";
    endcase
  endfunction

  // A user's pulse must come from the corner of the loaded parameters, because it includes the
  // pad, termination and CTLE input at that corner.
  task automatic load_pulse(input string path);
    int fd, index, count, corner;
    string key;
    bit found;
    bit pulse_seen [0:PULSE_KEYS-1];

    if (!loaded)
      $fatal(1, "rnm_params: pulse file '%s' read before the parameter file", path);
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "rnm_params: cannot open pulse file '%s'", path);
    for (index = 0; index < PULSE_KEYS; index++) pulse_seen[index] = 0;

    forever begin
      next_key(fd, key, found);
      if (!found) break;

      for (index = 0; index < PULSE_KEYS && pulse_key(index) != key; index++);
      if (index == PULSE_KEYS)
        $fatal(1, "rnm_params: unknown key '%s' in pulse file %s", key, path);
      if (pulse_seen[index])
        $fatal(1, "rnm_params: key '%s' appears twice in %s", key, path);
      pulse_seen[index] = 1;

      if (index == 2) begin
        read_count(fd, path, key, 0, count);
        read_numbers(fd, path, key, count);
        pulse_length[USER] = count;
        for (int sample = 0; sample < count; sample++) pulse[USER][sample] = record[sample];
      end else begin
        read_numbers(fd, path, key, 1);
        if (index == 0) corner = $rtoi(record[0]);
        else if (record[0] != SAMPLES_PER_UI)
          $fatal(1, "rnm_params: samples_per_ui is %g in %s, the model needs %0d",
                 record[0], path, SAMPLES_PER_UI);
      end
    end
    $fclose(fd);

    for (index = 0; index < PULSE_KEYS; index++)
      if (!pulse_seen[index])
        $fatal(1, "rnm_params: key '%s' missing in %s", pulse_key(index), path);
    if (corner != corner_index)
      $fatal(1, "rnm_params: pulse file %s is for corner %0d, the parameters in %s for corner %0d",
             path, corner, source, corner_index);

    pulse_source = path;
    pulse_loaded = 1;
  endtask

endpackage
