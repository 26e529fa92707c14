module sign_votes (
  input  logic [15:0]       data_word,
  input  logic [15:0]       error_word,
  input  logic              last_bit,
  output logic signed [5:0] tap_votes,
  output logic signed [5:0] level_votes,
  output logic [4:0]        ones_above,
  output logic [4:0]        ones_below
);

  logic [15:0] previous;
  logic [4:0]  agree;
  logic [6:0]  tap_sum;

  // previous[n] is the bit before data_word[n]
  assign previous = {data_word[14:0], last_bit};

  ones_count above_count (.bits(data_word & error_word), .count(ones_above));
  ones_count below_count (.bits(data_word & ~error_word), .count(ones_below));
  ones_count agree_count (.bits(data_word & ~(error_word ^ previous)), .count(agree));

  assign level_votes = $signed({1'b0, ones_above}) - $signed({1'b0, ones_below});
  assign tap_sum     = {1'b0, agree, 1'b0} - {2'b00, ones_above} - {2'b00, ones_below};
  assign tap_votes   = tap_sum[5:0];

endmodule
