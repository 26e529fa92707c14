module ones_count (
  input  logic [15:0] bits,
  output logic [4:0]  count
);

  logic [15:0] pairs;
  logic [15:0] nibbles;
  logic [15:0] halves;

  always_comb begin
    pairs   = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
    nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    halves  = (nibbles & 16'h0f0f) + ((nibbles >> 4) & 16'h0f0f);
    count   = halves[4:0] + halves[12:8];
  end

endmodule
