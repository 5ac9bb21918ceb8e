// Binary search on the pump trim, one comparator trial a bit.
module sscg_pump_trim #(
    parameter int SETTLE_CYCLES = 4,
    parameter int TRIM_CYCLES   = 4,
    parameter int READ_DELAY    = 3
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       active,
    input  logic       start,
    input  logic       ref_half_high,
    input  logic       pump_high,
    output logic [4:0] trim,
    output logic       calibrate,
    output logic       pump_strobe,
    output logic       done,
    output logic       failed
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ALIGN,
    INTEGRATE,
    READ
  } state_t;

  state_t     state;
  logic [4:0] code;
  logic [4:0] bit_mask;
  logic [4:0] cycles;
  logic [4:0] kept;

  assign kept = pump_high ? trim : code;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= IDLE;
      trim        <= 5'd16;
      code        <= '0;
      bit_mask    <= '0;
      cycles      <= '0;
      calibrate   <= 1'b0;
      pump_strobe <= 1'b1;
      done        <= 1'b0;
      failed      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!active) begin
        state       <= IDLE;
        calibrate   <= 1'b0;
        pump_strobe <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              code      <= '0;
              bit_mask  <= 5'b10000;
              trim      <= 5'b10000;
              calibrate <= 1'b1;
              cycles    <= '0;
              failed    <= 1'b0;
              state     <= SETTLE;
            end
          end

          SETTLE: begin
            cycles <= cycles + 1'b1;
            if (int'(cycles) >= SETTLE_CYCLES - 1) state <= ALIGN;
          end

          // The strobe falls with ref_half and rises again with it, so each trial spans exactly
          // TRIM_CYCLES rising edges of ref_half.
          ALIGN: begin
            if (ref_half_high) begin
              pump_strobe <= 1'b0;
              cycles      <= '0;
              state       <= INTEGRATE;
            end
          end

          INTEGRATE: begin
            cycles <= cycles + 1'b1;
            if (int'(cycles) == 2 * TRIM_CYCLES - 1) begin
              pump_strobe <= 1'b1;
              cycles      <= '0;
              state       <= READ;
            end
          end

          READ: begin
            cycles <= cycles + 1'b1;
            if (int'(cycles) == READ_DELAY - 1) begin
              if (bit_mask == 5'b00001) begin
                trim      <= kept;
                failed    <= kept == 5'd0 || kept == 5'd31;
                done      <= 1'b1;
                calibrate <= 1'b0;
                state     <= IDLE;
              end else begin
                code     <= kept;
                trim     <= kept | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                cycles   <= '0;
                state    <= SETTLE;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
