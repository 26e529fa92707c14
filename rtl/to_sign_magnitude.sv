module to_sign_magnitude #(
  parameter int WIDTH = 6
) (
  input  logic signed [WIDTH-1:0] value,
  output logic [WIDTH-1:0]        code
);

  logic [WIDTH-1:0] magnitude;

  // the most negative value never occurs, the codes stop one short of it
  assign magnitude = value[WIDTH-1] ? -value : value;
  assign code      = {value[WIDTH-1], magnitude[WIDTH-2:0]};

endmodule
