// One SAR channel's control: a 24-count cycle that tracks for counts 0 to 2,
// samples on the clock edge that starts count 3, strobes the comparator on the
// falling edges of counts 3 to 21 and moves the DAC on the rising edges that
// follow. The word leaves at count 23 with the static offset code subtracted.
module sar_channel #(
    parameter int START = 0
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       decision,
    input  logic [5:0] offset,
    output logic       sel,
    output logic       win,
    output logic       strobe,
    output logic [8:1] up,
    output logic [8:1] dn,
    output logic       c0p,
    output logic       c0n,
    output logic [9:0] word,
    output logic       word_ready
);

  logic [4:0] count;
  logic [9:0] code;
  logic       sampled;
  logic [3:0] bit_index;
  logic [4:0] next_count;
  logic signed [11:0] corrected;

  assign next_count = (count == 5'd23) ? 5'd0 : count + 5'd1;

  // decision of the strobe that fell in this count: D9 at count 3, D0 at count 21
  assign bit_index = 4'd9 - 4'(count[4:1] - 4'd1);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count      <= 5'(START);
      // Both channels leave reset in hold, so that the boot capacitors charge before the first track.
      win        <= 1'b0;
      sampled    <= 1'b0;
      code       <= '0;
      up         <= '0;
      dn         <= '0;
      c0p        <= 1'b0;
      c0n        <= 1'b0;
      word       <= '0;
      word_ready <= 1'b0;
    end else begin
      count      <= next_count;
      win        <= (next_count <= 5'd2);
      word_ready <= 1'b0;

      // sampling edge
      if (count == 5'd2) sampled <= 1'b1;

      // decisions and DAC moves
      if (count[0] && count >= 5'd3 && count <= 5'd21) begin
        code[bit_index] <= decision;
        if (bit_index >= 4'd2) begin
          up[bit_index-1] <= !decision;
          dn[bit_index-1] <= decision;
        end else if (bit_index == 4'd1) begin
          c0p <= decision;
          c0n <= !decision;
        end
      end

      // word out, then DAC back to rest
      if (count == 5'd22) begin
        word       <= corrected < 0 ? 10'd0 : corrected > 1023 ? 10'd1023 : corrected[9:0];
        word_ready <= sampled;
      end
      if (count == 5'd23) begin
        code <= '0;
        up   <= '0;
        dn   <= '0;
        c0p  <= 1'b0;
        c0n  <= 1'b0;
      end
    end
  end

  assign corrected = $signed({2'b00, code}) - $signed({{6{offset[5]}}, offset});

  // select and strobe move on the falling edge, half a cycle ahead of their use
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sel    <= 1'b0;
      strobe <= 1'b0;
    end else begin
      sel    <= (count == 5'd2);
      strobe <= count[0] && count >= 5'd3 && count <= 5'd21;
    end
  end

endmodule
