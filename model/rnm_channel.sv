`timescale 1ps/1fs

module rnm_channel
  import rnm_params::*;
(
  input  logic       clk,
  input  logic [2:0] select,
  input  logic [3:0] phase,
  input  real        symbol,
  output real        out
);

  localparam int HISTORY = PULSE_MAX / SAMPLES_PER_UI;

  // symbols are kept twice over so that ages index without a wrap
  real history [0:2*HISTORY-1];
  int head;
  int newest, oldest;
  int offset, last, index;
  real sum;

  initial begin
    for (int position = 0; position < 2 * HISTORY; position++) history[position] = 0.0;
    head = 0;
    newest = HISTORY;
    oldest = HISTORY;
    out = 0.0;
  end

  // v(t) = sum of a[n] p(t - n UI) over the symbols a[n], one a UI. The sum skips the ages
  // outside the newest and oldest non-zero symbols, which makes a lone probe pulse cheap.
  always @(posedge clk) begin
    if (^{select, phase} === 1'bx || pulse_length[select] == 0) begin
      fail($sformatf("%m"), $sformatf("channel select %b or phase %b unknown, or no pulse in that slot",
                                       select, phase));
    end else begin
      offset = phase;
      if (offset == 0) begin
        head = (head + HISTORY - 1) % HISTORY;
        history[head] = symbol;
        history[head + HISTORY] = symbol;
        if (newest < HISTORY) newest++;
        if (oldest < HISTORY) oldest++;
        if (symbol != 0.0) begin
          if (newest > (pulse_length[select] - 1) / SAMPLES_PER_UI) oldest = 0;
          newest = 0;
        end
      end
      last = (pulse_length[select] - 1 - offset) / SAMPLES_PER_UI;
      if (oldest < last) last = oldest;
      sum = 0.0;
      index = offset + SAMPLES_PER_UI * newest;
      for (int age = newest; age <= last; age++) begin
        sum += history[head + age] * pulse[select][index];
        index += SAMPLES_PER_UI;
      end
      out <= sum;
    end
  end

  final if (failures != 0) $fatal(1, "rnm_channel: %0d model assertion failures", failures);

endmodule
