module offset_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              run,
  input  logic              force_load,
  input  logic signed [5:0] force_d_even,
  input  logic signed [5:0] force_d_odd,
  input  logic signed [5:0] force_e_even,
  input  logic signed [5:0] force_e_odd,
  input  logic [15:0]       data_word,
  input  logic [15:0]       error_word,
  output logic signed [5:0] trim_d_even,
  output logic signed [5:0] trim_d_odd,
  output logic signed [5:0] trim_e_even,
  output logic signed [5:0] trim_e_odd,
  output logic              done
);

  // words for a trim change to pass the slicer and both demultiplexers, one
  // more for the registered count of the word
  localparam int SETTLE_WORDS = 5;
  // 32 words give 256 bits of one slicer
  localparam int COUNT_WORDS  = 32;

  localparam logic [1:0] DATA_EVEN  = 2'd0;
  localparam logic [1:0] DATA_ODD   = 2'd1;
  localparam logic [1:0] ERROR_EVEN = 2'd2;
  localparam logic [1:0] ERROR_ODD  = 2'd3;

  logic [1:0]        slicer;
  logic [2:0]        bit_index;
  logic [5:0]        result;
  logic [2:0]        settle;
  logic [4:0]        word_count;
  logic [8:0]        ones;
  logic [15:0]       slicer_bits;
  logic [4:0]        word_ones;
  logic [4:0]        ones_seen;
  logic [8:0]        ones_total;
  logic              keep;
  logic [5:0]        trial;
  logic [5:0]        decided;
  logic [5:0]        next_trial;
  logic signed [6:0] final_trim;
  logic signed [5:0] new_trim;

  // bits of the slicer under search: even word positions come from the
  // even slicers, odd ones from the odd slicers
  always_comb begin
    case (slicer)
      DATA_EVEN:  slicer_bits = data_word & 16'h5555;
      DATA_ODD:   slicer_bits = data_word & 16'haaaa;
      ERROR_EVEN: slicer_bits = error_word & 16'h5555;
      default:    slicer_bits = error_word & 16'haaaa;
    endcase
  end

  ones_count word_count_ones (.bits(slicer_bits), .count(word_ones));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ones_seen <= '0;
    else
      ones_seen <= word_ones;

  // successive approximation on trim + 32, keeping a bit while the ones
  // density is above one half (threshold still too low)
  always_comb begin
    ones_total = ones + {4'd0, ones_seen};
    trial      = result | (6'd1 << bit_index);
    keep       = ones_total > 9'd128;
    decided    = keep ? trial : result;
    next_trial = decided | (6'd1 << (bit_index - 3'd1));
    final_trim = $signed({1'b0, decided}) - 7'sd31;
    if (final_trim > 7'sd31)
      final_trim = 7'sd31;
    new_trim = (bit_index == 3'd0) ? final_trim[5:0] : $signed(next_trial - 6'd32);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slicer      <= '0;
      bit_index   <= '0;
      result      <= '0;
      settle      <= '0;
      word_count  <= '0;
      ones        <= '0;
      done        <= 1'b0;
      trim_d_even <= '0;
      trim_d_odd  <= '0;
      trim_e_even <= '0;
      trim_e_odd  <= '0;
    end else if (force_load) begin
      done        <= 1'b0;
      trim_d_even <= force_d_even;
      trim_d_odd  <= force_d_odd;
      trim_e_even <= force_e_even;
      trim_e_odd  <= force_e_odd;
    end else if (start) begin
      slicer      <= DATA_EVEN;
      bit_index   <= 3'd5;
      result      <= '0;
      settle      <= '0;
      word_count  <= '0;
      ones        <= '0;
      done        <= 1'b0;
      trim_d_even <= '0;
    end else if (run && !done) begin
      if (settle != SETTLE_WORDS) begin
        settle <= settle + 3'd1;
      end else if (word_count != COUNT_WORDS - 1) begin
        word_count <= word_count + 5'd1;
        ones       <= ones_total;
      end else begin
        settle     <= '0;
        word_count <= '0;
        ones       <= '0;

        case (slicer)
          DATA_EVEN:  trim_d_even <= new_trim;
          DATA_ODD:   trim_d_odd  <= new_trim;
          ERROR_EVEN: trim_e_even <= new_trim;
          default:    trim_e_odd  <= new_trim;
        endcase

        if (bit_index != 3'd0) begin
          bit_index <= bit_index - 3'd1;
          result    <= decided;
        end else begin
          bit_index <= 3'd5;
          result    <= '0;
          if (slicer == ERROR_ODD)
            done <= 1'b1;
          else begin
            slicer <= slicer + 2'd1;
            case (slicer)
              DATA_EVEN: trim_d_odd  <= '0;
              DATA_ODD:  trim_e_even <= '0;
              default:   trim_e_odd  <= '0;
            endcase
          end
        end
      end
    end

endmodule
