// Counts detector cycles with the phase error in_count the window.
module sscg_lock_detector #(
    parameter int LOCK_COUNT = 32,
    parameter int LOSS_COUNT = 2
) (
    input  logic clk,
    input  logic reset_n,
    input  logic active,
    input  logic tick,
    input  logic in_window,
    output logic lock_reached,
    output logic loss
);

  logic [5:0] in_count;
  logic [1:0] out_count;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      in_count  <= '0;
      out_count <= '0;
    end else if (!active) begin
      in_count  <= '0;
      out_count <= '0;
    end else if (tick) begin
      if (in_window) begin
        out_count <= '0;
        if (int'(in_count) < LOCK_COUNT) in_count <= in_count + 1'b1;
      end else begin
        in_count <= '0;
        if (int'(out_count) < LOSS_COUNT) out_count <= out_count + 1'b1;
      end
    end
  end

  assign lock_reached = int'(in_count) == LOCK_COUNT;
  assign loss = int'(out_count) == LOSS_COUNT;

endmodule
