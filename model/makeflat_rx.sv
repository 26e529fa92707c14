`timescale 1ps/1fs

module makeflat_rx
  import rnm_params::*;
#(
  // untyped, as in rnm_lane, so that Icarus can pass them on
  parameter CORNER = "tt",
  parameter CHANNEL = "pulse_14db"
) (
  input  logic        pad_p,
  input  logic        pad_n,
  input  logic        ck_p,
  input  logic        ck_n,
  input  real         ibias,
  input  real         vdd,
  output logic        clk100,
  input  logic        rst_n,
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

  localparam real CLOCK_PERIOD_PS = 2.0 * UI_PS;
  localparam real CLOCK_TOLERANCE_PS = 1.0;
  localparam real CLOCK_SKEW_PS = 10.0;
  localparam real VDD_MIN = 1.71;
  localparam real VDD_MAX = 1.89;
  localparam real IBIAS_MIN = 95e-6;
  localparam real IBIAS_MAX = 105e-6;

  logic [15:0] tx_word = 16'd0;
  logic [15:0] sent_bits = 16'd0;
  logic [7:0]  lane_data, lane_error;
  logic [7:0]  rx_data, rx_err;

  rnm_lane #(.CORNER(CORNER), .CHANNEL(CHANNEL)) lane (.rx_data(lane_data), .rx_err(lane_error), .*);

  rx_logic control (.*);

  // supplies

  wire powered = vdd >= VDD_MIN && vdd <= VDD_MAX && ibias >= IBIAS_MIN && ibias <= IBIAS_MAX;
  bit supply_failed;

  assign rx_data = powered ? lane_data : 8'bx;
  assign rx_err = powered ? lane_error : 8'bx;

  // one failure an excursion, none at time 0 while the testbench sets the supplies
  always @(posedge clk100 or powered) begin
    if (!powered && !supply_failed && $realtime > 0) begin
      supply_failed = 1'b1;
      fail($sformatf("%m"), $sformatf("vdd %.3f V or ibias %.1f uA out of range (%.2f to %.2f V, %.0f to %.0f uA)",
                                       vdd, ibias * 1e6, VDD_MIN, VDD_MAX, IBIAS_MIN * 1e6, IBIAS_MAX * 1e6));
    end else if (powered) begin
      supply_failed = 1'b0;
    end
  end

  // clocks and pads

  logic previous_clock = 1'bx;
  realtime grid_start, last_edge;
  int grid_edges;
  bit clock_running;

  // Every edge of ck_p must fall on a 625 ps grid from the first one, which holds the period, the
  // duty cycle and the phase to clk100 at once. The grid starts again after a failure.
  always @(ck_p) begin
    if (ck_p !== 1'b0 && ck_p !== 1'b1) begin
      if (clock_running) fail($sformatf("%m"), $sformatf("ck_p went %b", ck_p));
      clock_running = 1'b0;
    end else if (previous_clock === ~ck_p) begin
      grid_edges++;
      if (!clock_running) begin
        clock_running = 1'b1;
        grid_start = $realtime;
        grid_edges = 0;
      end else if ($realtime - grid_start - grid_edges * UI_PS > CLOCK_TOLERANCE_PS
                   || $realtime - grid_start - grid_edges * UI_PS < -CLOCK_TOLERANCE_PS) begin
        fail($sformatf("%m"), $sformatf("ck_p edge %.1f ps off its grid, %.1f ps after the last (period %.0f ps)",
                                         $realtime - grid_start - grid_edges * UI_PS, $realtime - last_edge,
                                         CLOCK_PERIOD_PS));
        grid_start = $realtime;
        grid_edges = 0;
      end
      last_edge = $realtime;

      // The pads are read before the nonblocking updates of this edge, so a transmitter that
      // launches its bits on the edges of ck_p is sampled as by a flip-flop.
      if (pad_p !== 1'b0 && pad_p !== 1'b1)
        fail($sformatf("%m"), $sformatf("pad_p is %b at a ck_p edge", pad_p));
      else if (pad_n !== ~pad_p)
        fail($sformatf("%m"), $sformatf("pad_n %b is not the complement of pad_p %b at a ck_p edge",
                                         pad_n, pad_p));
      sent_bits <= {pad_p === 1'b1, sent_bits[15:1]};
    end
    previous_clock = ck_p;
  end

  // ck_n is checked once both clocks have had time to move
  always @(ck_p or ck_n) begin
    #(CLOCK_SKEW_PS);
    if (clock_running && ck_n !== ~ck_p)
      fail($sformatf("%m"), $sformatf("ck_n %b is not the complement of ck_p %b", ck_n, ck_p));
  end

  // words

  always @(posedge clk100) begin
    if (clock_running && $realtime - last_edge > UI_PS + CLOCK_TOLERANCE_PS) begin
      fail($sformatf("%m"), $sformatf("ck_p has stopped, no edge for %.1f ps", $realtime - last_edge));
      clock_running = 1'b0;
    end
    tx_word <= sent_bits;
  end

  final begin
    if (failures != 0) $fatal(1, "makeflat_rx: %0d model assertion failures", failures);
  end

endmodule
