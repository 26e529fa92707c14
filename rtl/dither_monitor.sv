module dither_monitor #(
  parameter int UPDATES = 64,
  parameter int SPAN    = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic update,
  input  logic rose,
  input  logic fell,
  output logic settled
);

  // a code moves by at most one step an update, so it is kept as its
  // distance from the code at the start of the window
  logic signed [2:0] distance;
  logic signed [2:0] distance_next;
  logic [6:0]        count;
  logic              leaving;

  always_comb begin
    distance_next = distance + (rose ? 3'sd1 : 3'sd0) - (fell ? 3'sd1 : 3'sd0);
    leaving       = distance_next > SPAN || distance_next < -SPAN;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      distance <= '0;
      count    <= '0;
      settled  <= 1'b0;
    end else if (clear) begin
      distance <= '0;
      count    <= '0;
      settled  <= 1'b0;
    end else if (update && !settled) begin
      if (leaving) begin
        distance <= '0;
        count    <= '0;
      end else begin
        distance <= distance_next;
        count    <= count + 7'd1;
        settled  <= count == UPDATES - 1;
      end
    end

endmodule
