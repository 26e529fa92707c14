`timescale 1ps/1fs

module tb_channel;
  import rnm_params::*;

  logic clk = 1'b0;
  logic [2:0] select = 3'd4;
  logic [3:0] phase;
  real symbol, symbol_30db, out, out_30db;
  real expected, worst;
  int errors;

  rnm_channel dut (.clk(clk), .select(select), .phase(phase), .symbol(symbol), .out(out));
  rnm_channel dut_30db (.clk(clk), .select(3'd6), .phase(phase), .symbol(symbol_30db), .out(out_30db));

  task automatic tick(input int index, input real value, input real value_30db);
    phase = index % SAMPLES_PER_UI;
    symbol = value;
    symbol_30db = value_30db;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  initial begin
    load("tests/cases/model_params.txt");
    if ($test$plusargs("unknown_select")) select = 3'b1x0;
    if ($test$plusargs("empty_slot")) select = USER;

    // a lone +1 bit returns the pulse itself
    worst = 0.0;
    for (int index = 0; index < pulse_length[4] + 64; index++) begin
      tick(index, index < SAMPLES_PER_UI ? 1.0 : 0.0, 0.0);
      expected = index < pulse_length[4] ? pulse[4][index] : 0.0;
      if ((out - expected) ** 2 > worst) worst = (out - expected) ** 2;
    end
    if (worst > 1e-24) begin
      errors++;
      $error("lone pulse differs from pulse_14db by %g V", $sqrt(worst));
    end

    // +1 then -0.5 three UI later superpose
    worst = 0.0;
    for (int index = 0; index < pulse_length[6] + 64; index++) begin
      tick(index, 0.0, index < SAMPLES_PER_UI ? 1.0 : (index / SAMPLES_PER_UI == 3 ? -0.5 : 0.0));
      expected = (index < pulse_length[6] ? pulse[6][index] : 0.0)
                 - (index >= 48 && index - 48 < pulse_length[6] ? 0.5 * pulse[6][index - 48] : 0.0);
      if ((out_30db - expected) ** 2 > worst) worst = (out_30db - expected) ** 2;
    end
    if (worst > 1e-24) begin
      errors++;
      $error("two shifted pulses differ from their sum by %g V", $sqrt(worst));
    end

    if (errors != 0) $fatal(1, "tb_channel: %0d checks failed", errors);
    $display("tb_channel: PASS");
    $finish;
  end

endmodule
