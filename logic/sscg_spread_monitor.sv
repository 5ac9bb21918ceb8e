// Counts feedback over whole modulation periods while spreading and flags a count outside its window.
module sscg_spread_monitor #(
    parameter int COUNT_BITS  = 12,
    parameter int WINDOW_BITS = 11,
    parameter int PERIOD      = 1536,
    parameter int TOLERANCE   = 2
) (
    input  logic                   clk,
    input  logic                   reset_n,
    input  logic                   active,
    input  logic                   count_ready,
    output logic                   count_start,
    output logic [WINDOW_BITS-1:0] count_window,
    input  logic                   count_done,
    input  logic                   count_valid,
    input  logic [ COUNT_BITS-1:0] count,
    output logic                   loss
);

  localparam int Target = PERIOD / 2;

  logic waiting;
  logic outside;

  assign count_window = WINDOW_BITS'(PERIOD);
  assign outside = !count_valid
      || count > COUNT_BITS'(Target + TOLERANCE)
      || count < COUNT_BITS'(Target - TOLERANCE);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      waiting     <= 1'b0;
      count_start <= 1'b0;
      loss        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      loss        <= 1'b0;
      if (!active) begin
        waiting <= 1'b0;
      end else if (!waiting && count_ready) begin
        count_start <= 1'b1;
        waiting     <= 1'b1;
      end else if (count_done) begin
        loss    <= outside;
        waiting <= 1'b0;
      end
    end
  end

endmodule
