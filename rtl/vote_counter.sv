module vote_counter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              enable,
  input  logic signed [5:0] votes,
  input  logic [4:0]        cast,
  output logic              step_up,
  output logic              step_down,
  output logic              hold
);

  localparam logic [6:0] HOLD_VOTES = 7'd64;

  logic signed [5:0] count;
  logic signed [6:0] total;
  logic [5:0]        tally;
  logic [6:0]        tally_next;

  always_comb begin
    total      = count + votes;
    tally_next = {1'b0, tally} + {2'b00, cast};
    step_up    = enable && (total >= 7'sd16);
    step_down  = enable && (total <= -7'sd16);
    hold       = enable && !step_up && !step_down && tally_next >= HOLD_VOTES;
  end

  // count and tally clear on a step or a hold, so votes beyond either limit
  // in that word are dropped
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      tally <= '0;
    end else if (clear) begin
      count <= '0;
      tally <= '0;
    end else if (enable) begin
      if (step_up || step_down || hold) begin
        count <= '0;
        tally <= '0;
      end else begin
        count <= total[5:0];
        tally <= tally_next[5:0];
      end
    end

endmodule
