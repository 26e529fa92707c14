module rx_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,

  output logic [1:0]  mode,
  output logic        restart,
  output logic        prbs15,
  output logic [15:0] wait_cycles,
  output logic [15:0] timeout_offset,
  output logic [15:0] timeout_ctle,
  output logic [15:0] timeout_lms,
  output logic [15:0] timeout_check,
  output logic [6:0]  min_eye,
  output logic [7:0]  tap_ratio,
  output logic [7:0]  gain_knee,
  output logic [2:0]  force_ctle,
  output logic        force_gain_low,
  output logic [6:0]  force_tap,
  output logic [6:0]  force_level,
  output logic [11:0] force_trim_d,
  output logic [11:0] force_trim_e,
  output logic [2:0]  eye_select,

  input  logic        trained,
  input  logic        train_fail,
  input  logic        prbs_locked,
  input  logic [2:0]  state,
  input  logic [2:0]  cause,
  input  logic [2:0]  ctle_code,
  input  logic        gain_low,
  input  logic [6:0]  dfe_tap,
  input  logic [6:0]  dlev,
  input  logic [6:0]  best_eye,
  input  logic [5:0]  trim_d_even,
  input  logic [5:0]  trim_d_odd,
  input  logic [5:0]  trim_e_even,
  input  logic [5:0]  trim_e_odd,
  input  logic [31:0] error_count,
  input  logic [6:0]  eye_selected,
  input  logic        eye_ineligible
);

  localparam logic [5:0] CTRL           = 6'h00;
  localparam logic [5:0] STATUS         = 6'h01;
  localparam logic [5:0] WAIT_CYCLES    = 6'h02;
  localparam logic [5:0] TIMEOUT_OFFSET = 6'h03;
  localparam logic [5:0] TIMEOUT_CTLE   = 6'h04;
  localparam logic [5:0] TIMEOUT_LMS    = 6'h05;
  localparam logic [5:0] TIMEOUT_CHECK  = 6'h06;
  localparam logic [5:0] MIN_EYE        = 6'h07;
  localparam logic [5:0] FORCE_CTLE     = 6'h08;
  localparam logic [5:0] FORCE_TAP      = 6'h09;
  localparam logic [5:0] FORCE_LEVEL    = 6'h0a;
  localparam logic [5:0] FORCE_TRIM_D   = 6'h0b;
  localparam logic [5:0] FORCE_TRIM_E   = 6'h0c;
  localparam logic [5:0] TAP_RATIO      = 6'h0d;
  localparam logic [5:0] GAIN           = 6'h0e;
  localparam logic [5:0] CODES          = 6'h10;
  localparam logic [5:0] LEVEL          = 6'h11;
  localparam logic [5:0] TRIM_D         = 6'h12;
  localparam logic [5:0] TRIM_E         = 6'h13;
  localparam logic [5:0] ERRORS_LOW     = 6'h14;
  localparam logic [5:0] ERRORS_HIGH    = 6'h15;
  localparam logic [5:0] EYE_CODE       = 6'h16;

  // 300 us for the input common mode to settle
  localparam logic [15:0] WAIT_DEFAULT           = 16'd30000;
  // 2048 cycles, over twice the 890 cycles of one pass
  localparam logic [15:0] TIMEOUT_OFFSET_DEFAULT = 16'd128;
  // 416 us, just over one pass with every code at its adaptation limit and
  // code 0 adapted again at low gain (40,996 cycles), so a channel with no
  // open eye fails about 725 us after reset and a nominal one still
  // finishes within 1 ms
  localparam logic [15:0] TIMEOUT_CTLE_DEFAULT   = 16'd2600;
  // 82 us, twice the adaptation limit of one CTLE code
  localparam logic [15:0] TIMEOUT_LMS_DEFAULT    = 16'd512;
  // 82 us, the 4096 checked words with as long again to lock
  localparam logic [15:0] TIMEOUT_CHECK_DEFAULT  = 16'd512;
  // 8 codes of about 4 mV, a 31 mV inner half eye, so the accepted eye is
  // no smaller than the 60 mV vertical eye of the specification
  localparam logic [6:0]  MIN_EYE_DEFAULT        = 7'd8;
  // 138/256, the tt tap step of 3.371 mV (212.4 mV at code 63) over the
  // level step of 6.249 mV (793.6 mV at code 127)
  localparam logic [7:0]  TAP_RATIO_DEFAULT      = 8'd138;
  // code-0 level midway between the highest that keeps high gain (5 dB
  // member at ss_cold, 79) and the lowest that switches (2 dB member at
  // ss_hot, 88)
  localparam logic [7:0]  GAIN_KNEE_DEFAULT      = 8'd84;

  logic write;

  assign write = psel && penable && pwrite;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode           <= '0;
      restart        <= 1'b0;
      prbs15         <= 1'b0;
      wait_cycles    <= WAIT_DEFAULT;
      timeout_offset <= TIMEOUT_OFFSET_DEFAULT;
      timeout_ctle   <= TIMEOUT_CTLE_DEFAULT;
      timeout_lms    <= TIMEOUT_LMS_DEFAULT;
      timeout_check  <= TIMEOUT_CHECK_DEFAULT;
      min_eye        <= MIN_EYE_DEFAULT;
      tap_ratio      <= TAP_RATIO_DEFAULT;
      gain_knee      <= GAIN_KNEE_DEFAULT;
      force_ctle     <= '0;
      force_gain_low <= 1'b0;
      force_tap      <= '0;
      force_level    <= '0;
      force_trim_d   <= '0;
      force_trim_e   <= '0;
      eye_select     <= '0;
    end else begin
      restart <= write && paddr == CTRL && pwdata[2];
      if (write)
        case (paddr)
          CTRL: begin
            mode   <= pwdata[1:0];
            prbs15 <= pwdata[3];
          end
          WAIT_CYCLES:    wait_cycles    <= pwdata;
          TIMEOUT_OFFSET: timeout_offset <= pwdata;
          TIMEOUT_CTLE:   timeout_ctle   <= pwdata;
          TIMEOUT_LMS:    timeout_lms    <= pwdata;
          TIMEOUT_CHECK:  timeout_check  <= pwdata;
          MIN_EYE:        min_eye        <= pwdata[6:0];
          TAP_RATIO:      tap_ratio      <= pwdata[7:0];
          GAIN: begin
            gain_knee      <= pwdata[7:0];
            force_gain_low <= pwdata[8];
          end
          FORCE_CTLE:     force_ctle     <= pwdata[2:0];
          FORCE_TAP:      force_tap      <= pwdata[6:0];
          FORCE_LEVEL:    force_level    <= pwdata[6:0];
          FORCE_TRIM_D:   force_trim_d   <= {pwdata[13:8], pwdata[5:0]};
          FORCE_TRIM_E:   force_trim_e   <= {pwdata[13:8], pwdata[5:0]};
          EYE_CODE:       eye_select     <= pwdata[2:0];
          default: ;
        endcase
    end

  always_comb begin
    prdata = '0;
    case (paddr)
      CTRL:           prdata = {12'd0, prbs15, 1'b0, mode};
      STATUS:         prdata = {5'd0, cause, 1'b0, state, 1'b0, prbs_locked, train_fail, trained};
      WAIT_CYCLES:    prdata = wait_cycles;
      TIMEOUT_OFFSET: prdata = timeout_offset;
      TIMEOUT_CTLE:   prdata = timeout_ctle;
      TIMEOUT_LMS:    prdata = timeout_lms;
      TIMEOUT_CHECK:  prdata = timeout_check;
      MIN_EYE:        prdata = {9'd0, min_eye};
      TAP_RATIO:      prdata = {8'd0, tap_ratio};
      GAIN:           prdata = {7'd0, force_gain_low, gain_knee};
      FORCE_CTLE:     prdata = {13'd0, force_ctle};
      FORCE_TAP:      prdata = {9'd0, force_tap};
      FORCE_LEVEL:    prdata = {9'd0, force_level};
      FORCE_TRIM_D:   prdata = {2'd0, force_trim_d[11:6], 2'd0, force_trim_d[5:0]};
      FORCE_TRIM_E:   prdata = {2'd0, force_trim_e[11:6], 2'd0, force_trim_e[5:0]};
      CODES:          prdata = {1'b0, dfe_tap, gain_low, 4'd0, ctle_code};
      LEVEL:          prdata = {1'b0, best_eye, 1'b0, dlev};
      TRIM_D:         prdata = {2'd0, trim_d_odd, 2'd0, trim_d_even};
      TRIM_E:         prdata = {2'd0, trim_e_odd, 2'd0, trim_e_even};
      ERRORS_LOW:     prdata = error_count[15:0];
      ERRORS_HIGH:    prdata = error_count[31:16];
      EYE_CODE:       prdata = {eye_ineligible, eye_selected, 5'd0, eye_select};
      default: ;
    endcase
  end

endmodule
