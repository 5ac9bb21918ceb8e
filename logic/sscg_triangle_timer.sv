// Times the triangle's halves and strobes its comparator before each reversal.
module sscg_triangle_timer #(
    parameter int HALF_PERIOD  = 768,
    parameter int STROBE_LEAD  = 2,
    parameter int REPORT_DELAY = 2
) (
    input  logic clk,
    input  logic reset_n,
    input  logic hold,
    input  logic beyond,
    output logic ramp_up,
    output logic centre,
    output logic strobe,
    output logic crossing,
    output logic peak,
    output logic peak_upper,
    output logic peak_beyond
);

  localparam int PositionBits = $clog2(HALF_PERIOD);

  // Held at the centre, the timer waits halfway through a rising half, so the first segment
  // from the centre to the upper peak lasts half a half period.
  logic [PositionBits-1:0] position;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      position    <= PositionBits'(HALF_PERIOD / 2 - 1);
      ramp_up     <= 1'b1;
      centre      <= 1'b1;
      strobe      <= 1'b0;
      peak        <= 1'b0;
      peak_upper  <= 1'b0;
      peak_beyond <= 1'b0;
    end else begin
      strobe <= 1'b0;
      peak   <= 1'b0;
      if (hold) begin
        position <= PositionBits'(HALF_PERIOD / 2 - 1);
        ramp_up  <= 1'b1;
        centre   <= 1'b1;
      end else begin
        centre <= 1'b0;
        if (int'(position) == HALF_PERIOD - 1) begin
          position <= '0;
          ramp_up  <= !ramp_up;
        end else begin
          position <= position + 1'b1;
        end
        if (int'(position) == HALF_PERIOD - 1 - STROBE_LEAD) strobe <= 1'b1;

        // The comparator holds its decision until the next strobe, and the synchroniser
        // needs two cycles, so the peak is reported a little after the reversal.
        if (!centre && int'(position) == REPORT_DELAY - 1) begin
          peak        <= 1'b1;
          peak_upper  <= !ramp_up;
          peak_beyond <= beyond;
        end
      end
    end
  end

  assign crossing = !hold && !centre && int'(position) == HALF_PERIOD / 2 - 1;

endmodule
