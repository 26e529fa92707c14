module from_sign_magnitude #(
  parameter int WIDTH = 6
) (
  input  logic [WIDTH-1:0]        code,
  output logic signed [WIDTH-1:0] value
);

  logic signed [WIDTH-1:0] magnitude;

  assign magnitude = {1'b0, code[WIDTH-2:0]};
  assign value     = code[WIDTH-1] ? -magnitude : magnitude;

endmodule
