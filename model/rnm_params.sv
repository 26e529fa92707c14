`timescale 1ps/1fs

package rnm_params;

  localparam real UI_PS = 625.0;
  localparam real UI = UI_PS * 1e-12;
  localparam int SAMPLES_PER_UI = 16;
  localparam real SAMPLE_PERIOD = UI / SAMPLES_PER_UI;
  localparam real PI = 3.14159265358979323846;
  localparam int CHANNELS = 3;
  localparam int PULSE_MAX = 8192;
  localparam int KEYS = 18;
  localparam int REPORT_LIMIT = 10;

  bit loaded;
  string source;

  int corner_index;
  real vdd;
  int pulse_length [0:CHANNELS-1];
  real pulse [0:CHANNELS-1][0:PULSE_MAX-1];
  real ctle_a0 [0:7];
  real ctle_fz [0:7];
  real ctle_fp1 [0:7];
  real ctle_fp2 [0:7];
  real ctle_limit, ctle_range;
  real gain_a0, gain_fp, gain_limit, gain_range;
  real summer_a0, summer_fp, summer_limit, summer_range;
  real tap [0:127];
  real slicer_offset;
  real trim [0:63];
  real level [0:127];
  real clock_to_q;

  int failures;

  real record [0:PULSE_MAX-1];
  bit seen [0:KEYS-1];

  function automatic int channel_index(input string name);
    if (name == "pulse_14db") return 0;
    if (name == "pulse_17db") return 1;
    if (name == "pulse_30db") return 2;
    return -1;
  endfunction

  function automatic string key_name(input int index);
    case (index)
      0: return "corner_index";
      1: return "vdd";
      2: return "samples_per_ui";
      3: return "pulse_14db";
      4: return "pulse_17db";
      5: return "pulse_30db";
      6: return "ctle";
      7: return "ctle_limit";
      8: return "ctle_range";
      9: return "gain";
      10: return "gain_range";
      11: return "summer";
      12: return "summer_range";
      13: return "tap";
      14: return "slicer_offset";
      15: return "trim";
      16: return "level";
      17: return "clock_to_q";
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

  task automatic load(input string path);
    int fd, status, index, count, channel;
    string key, rest;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "rnm_params: cannot open parameter file '%s'", path);
    for (index = 0; index < KEYS; index++) seen[index] = 0;

    forever begin
      status = $fscanf(fd, "%s", key);
      if (status != 1) break;
      if (key[0] == "#") begin
        status = $fgets(rest, fd);
        continue;
      end

      index = key_index(key);
      if (index < 0)
        $fatal(1, "rnm_params: unknown key '%s' in %s", key, path);
      if (seen[index])
        $fatal(1, "rnm_params: key '%s' appears twice in %s", key, path);
      seen[index] = 1;

      if (channel_index(key) >= 0) begin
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
      end else if (key == "gain" || key == "summer") begin
        read_numbers(fd, path, key, 3);
        if (key == "gain") begin
          gain_a0 = record[0];
          gain_fp = record[1];
          gain_limit = record[2];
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
    if (ctle_limit <= 0.0 || gain_limit <= 0.0 || summer_limit <= 0.0)
      $fatal(1, "rnm_params: a limiter amplitude in %s is not positive", path);

    source = path;
    loaded = 1;
  endtask

endpackage
