module rx_demux (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  rx_data,
  input  logic [7:0]  rx_err,
  output logic [15:0] data_word,
  output logic [15:0] error_word
);

  logic [7:0] data_older;
  logic [7:0] error_older;

  // the lines change midway between clk100 edges, so the older byte is
  // taken on the falling edge; this is the only falling-edge register
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      data_older  <= '0;
      error_older <= '0;
    end else begin
      data_older  <= rx_data;
      error_older <= rx_err;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data_word  <= '0;
      error_word <= '0;
    end else begin
      data_word  <= {rx_data, data_older};
      error_word <= {rx_err, error_older};
    end

endmodule
