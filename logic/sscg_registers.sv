// APB3 register block in the reference clock domain.
module sscg_registers #(
    parameter logic [5:0] RATIO_RESET = 6'd24,
    parameter int         RATIO_MIN   = 16,
    parameter int         RATIO_MAX   = 32
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 3:0] paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic [ 5:0] ratio,
    output logic        spread_enable,
    output logic        ratio_write,
    output logic        recalibrate,
    input  logic [15:0] status,
    input  logic [ 4:0] band,
    input  logic [ 4:0] trim,
    input  logic [ 5:0] depth,
    input  logic [ 5:0] depth_code,
    input  logic [ 3:0] balance,
    input  logic [ 3:0] balance_code
);

  // ADDRESS MAP
  localparam logic [3:0] AddressRatio = 4'h0;
  localparam logic [3:0] AddressControl = 4'h1;
  localparam logic [3:0] AddressStatus = 4'h2;
  localparam logic [3:0] AddressBand = 4'h3;
  localparam logic [3:0] AddressTrim = 4'h4;
  localparam logic [3:0] AddressDepth = 4'h5;
  localparam logic [3:0] AddressBalance = 4'h6;

  localparam int RatioErrorBit = 4;

  logic        write_access;
  logic        ratio_in_range;
  logic        ratio_error;
  logic [15:0] read_value;

  assign pready = 1'b1;
  assign write_access = psel && penable && pwrite;
  assign ratio_in_range = pwdata <= 16'(RATIO_MAX) && pwdata >= 16'(RATIO_MIN);

  // WRITES
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ratio         <= RATIO_RESET;
      spread_enable <= 1'b1;
      ratio_write   <= 1'b0;
      recalibrate   <= 1'b0;
      ratio_error   <= 1'b0;
    end else begin
      ratio_write <= 1'b0;
      recalibrate <= 1'b0;
      if (write_access) begin
        case (paddr)
          AddressRatio: begin
            if (ratio_in_range) begin
              ratio       <= pwdata[5:0];
              ratio_write <= 1'b1;
              ratio_error <= 1'b0;
            end else begin
              ratio_error <= 1'b1;
            end
          end
          AddressControl: begin
            spread_enable <= pwdata[0];
            recalibrate   <= pwdata[1];
          end
          AddressStatus: begin
            if (pwdata[RatioErrorBit]) ratio_error <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  // Read data is captured in the setup phase, so it is steady through the access phase.
  always_comb begin
    case (paddr)
      AddressRatio:   read_value = {10'd0, ratio};
      AddressControl: read_value = {15'd0, spread_enable};
      AddressStatus:  read_value = status | (16'(ratio_error) << RatioErrorBit);
      AddressBand:    read_value = {11'd0, band};
      AddressTrim:    read_value = {11'd0, trim};
      AddressDepth:   read_value = {2'd0, depth_code, 2'd0, depth};
      AddressBalance: read_value = {4'd0, balance_code, 4'd0, balance};
      default:        read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) prdata <= '0;
    else if (psel && !penable) prdata <= read_value;
  end

endmodule
