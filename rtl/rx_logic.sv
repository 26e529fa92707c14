module rx_logic (
  input  logic        clk100,
  input  logic        rst_n,
  input  logic [7:0]  rx_data,
  input  logic [7:0]  rx_err,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic [15:0] word,
  output logic [2:0]  ctle_code,
  output logic        gain_low,
  output logic [6:0]  dfe_tap,
  output logic [6:0]  dlev,
  output logic [5:0]  trim_d_even,
  output logic [5:0]  trim_d_odd,
  output logic [5:0]  trim_e_even,
  output logic [5:0]  trim_e_odd,
  output logic        cal,
  output logic        trained,
  output logic        train_fail
);

  logic [1:0]        reset_sync;
  logic              reset_n;
  logic [15:0]       error_word;

  logic [1:0]        mode;
  logic              restart;
  logic              prbs15;
  logic [15:0]       wait_cycles;
  logic [15:0]       timeout_offset;
  logic [15:0]       timeout_ctle;
  logic [15:0]       timeout_lms;
  logic [15:0]       timeout_check;
  logic [6:0]        min_eye;
  logic [7:0]        tap_ratio;
  logic [7:0]        gain_knee;
  logic [2:0]        force_ctle;
  logic              force_gain_low;
  logic [6:0]        force_tap;
  logic [6:0]        force_level;
  logic [11:0]       force_trim_d;
  logic [11:0]       force_trim_e;
  logic [2:0]        eye_select;

  logic              prbs_locked;
  logic              prbs_word_error;
  logic              prbs_clear;
  logic [31:0]       error_count;

  logic signed [6:0] tap;
  logic signed [5:0] trim_de;
  logic signed [5:0] trim_do;
  logic signed [5:0] trim_ee;
  logic signed [5:0] trim_eo;
  logic [2:0]        state;
  logic [2:0]        cause;
  logic [6:0]        best_eye;
  logic [6:0]        eye_selected;
  logic              eye_ineligible;
  logic signed [6:0] force_tap_value;
  logic signed [5:0] force_de;
  logic signed [5:0] force_do;
  logic signed [5:0] force_ee;
  logic signed [5:0] force_eo;

  // reset asserts at once and releases on the second clk100 edge
  always_ff @(posedge clk100 or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  rx_demux demux (
    .clk       (clk100),
    .rst_n     (reset_n),
    .rx_data   (rx_data),
    .rx_err    (rx_err),
    .data_word (word),
    .error_word(error_word)
  );

  prbs_checker prbs (
    .clk        (clk100),
    .rst_n      (reset_n),
    .data_word  (word),
    .prbs15     (prbs15),
    .clear      (prbs_clear),
    .locked     (prbs_locked),
    .word_error (prbs_word_error),
    .error_count(error_count)
  );

  rx_registers registers (
    .clk           (clk100),
    .rst_n         (reset_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .mode          (mode),
    .restart       (restart),
    .prbs15        (prbs15),
    .wait_cycles   (wait_cycles),
    .timeout_offset(timeout_offset),
    .timeout_ctle  (timeout_ctle),
    .timeout_lms   (timeout_lms),
    .timeout_check (timeout_check),
    .min_eye       (min_eye),
    .tap_ratio     (tap_ratio),
    .gain_knee     (gain_knee),
    .force_ctle    (force_ctle),
    .force_gain_low(force_gain_low),
    .force_tap     (force_tap),
    .force_level   (force_level),
    .force_trim_d  (force_trim_d),
    .force_trim_e  (force_trim_e),
    .eye_select    (eye_select),
    .trained       (trained),
    .train_fail    (train_fail),
    .prbs_locked   (prbs_locked),
    .state         (state),
    .cause         (cause),
    .ctle_code     (ctle_code),
    .gain_low      (gain_low),
    .dfe_tap       (dfe_tap),
    .dlev          (dlev),
    .best_eye      (best_eye),
    .trim_d_even   (trim_d_even),
    .trim_d_odd    (trim_d_odd),
    .trim_e_even   (trim_e_even),
    .trim_e_odd    (trim_e_odd),
    .error_count   (error_count),
    .eye_selected  (eye_selected),
    .eye_ineligible(eye_ineligible)
  );

  rx_sequencer sequencer (
    .clk            (clk100),
    .rst_n          (reset_n),
    .data_word      (word),
    .error_word     (error_word),
    .mode           (mode),
    .restart        (restart),
    .wait_cycles    (wait_cycles),
    .timeout_offset (timeout_offset),
    .timeout_ctle   (timeout_ctle),
    .timeout_lms    (timeout_lms),
    .timeout_check  (timeout_check),
    .min_eye        (min_eye),
    .tap_ratio      (tap_ratio),
    .gain_knee      (gain_knee),
    .force_ctle     (force_ctle),
    .force_gain_low (force_gain_low),
    .force_tap      (force_tap_value),
    .force_level    (force_level),
    .force_d_even   (force_de),
    .force_d_odd    (force_do),
    .force_e_even   (force_ee),
    .force_e_odd    (force_eo),
    .eye_select     (eye_select),
    .prbs_locked    (prbs_locked),
    .prbs_word_error(prbs_word_error),
    .prbs_clear     (prbs_clear),
    .ctle_code      (ctle_code),
    .gain_low       (gain_low),
    .tap            (tap),
    .level          (dlev),
    .trim_d_even    (trim_de),
    .trim_d_odd     (trim_do),
    .trim_e_even    (trim_ee),
    .trim_e_odd     (trim_eo),
    .cal            (cal),
    .trained        (trained),
    .train_fail     (train_fail),
    .state          (state),
    .cause          (cause),
    .best_eye       (best_eye),
    .eye_selected   (eye_selected),
    .eye_ineligible (eye_ineligible)
  );

  // sign and magnitude at the ports, two's complement inside
  to_sign_magnitude #(.WIDTH(7)) tap_port (.value(tap), .code(dfe_tap));
  to_sign_magnitude #(.WIDTH(6)) trim_de_port (.value(trim_de), .code(trim_d_even));
  to_sign_magnitude #(.WIDTH(6)) trim_do_port (.value(trim_do), .code(trim_d_odd));
  to_sign_magnitude #(.WIDTH(6)) trim_ee_port (.value(trim_ee), .code(trim_e_even));
  to_sign_magnitude #(.WIDTH(6)) trim_eo_port (.value(trim_eo), .code(trim_e_odd));

  from_sign_magnitude #(.WIDTH(7)) force_tap_code (.code(force_tap), .value(force_tap_value));
  from_sign_magnitude #(.WIDTH(6)) force_de_code (.code(force_trim_d[5:0]), .value(force_de));
  from_sign_magnitude #(.WIDTH(6)) force_do_code (.code(force_trim_d[11:6]), .value(force_do));
  from_sign_magnitude #(.WIDTH(6)) force_ee_code (.code(force_trim_e[5:0]), .value(force_ee));
  from_sign_magnitude #(.WIDTH(6)) force_eo_code (.code(force_trim_e[11:6]), .value(force_eo));

  // a transfer waits while the synchronised reset still holds the registers
  assign pready = reset_n;

endmodule
