// Every output of the logic must be known after reset while its inputs toggle at random.
`timescale 1ns / 1ps

module reset_test;

  localparam int ResetCycles = 20;
  localparam int RunCycles = 60000;
  localparam int OutputBits = 16 + 1 + 1 + 1 + 1 + 1 + 1 + 5 + 1 + 1 + 1 + 1 + 1 + 1 + 5 + 1 + 6 + 1 + 1 + 1 + 1
      + 6 + 4 + 1;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic standby, psel, penable, pwrite;
  logic [3:0] paddr;
  logic [15:0] pwdata;
  logic lead, in_window, pump_high, beyond;
  logic feedback = 1'b0;

  logic [15:0] prdata;
  logic pready, locked, spreading, halver_reset, pfd_reset, gear, calibrate, pump_strobe, pump_enable;
  logic preset, enable, spread_on, run, divider_run, ramp_up, triangle_run, centre, triangle_strobe;
  logic [4:0] trim, band;
  logic [5:0] ratio, depth;
  logic [3:0] balance;

  sscg_logic dut (.*);

  logic [OutputBits-1:0] outputs;
  assign outputs = {
    prdata, pready, locked, spreading, halver_reset, pfd_reset, gear, trim, calibrate, pump_strobe,
    pump_enable, preset, enable, spread_on, band, run, ratio, divider_run, ramp_up, triangle_run, centre,
    depth, balance, triangle_strobe
  };

  integer seed = 20261220;
  integer feedback_seed = 7;
  logic [OutputBits-1:0] unknown_seen = '0;
  integer samples = 0;
  integer unknown_outputs;

  always #10 clk = !clk;

  // The feedback edges wander between 12 and 28 ns apart, asynchronous to clk.
  initial begin
    #3;
    forever begin
      #(12 + ($unsigned($random(feedback_seed)) % 17)) feedback = !feedback;
    end
  end

  task automatic randomise_inputs();
    standby   = ($unsigned($random(seed)) % 16) == 0;
    psel      = $random(seed);
    penable   = $random(seed);
    pwrite    = $random(seed);
    paddr     = $random(seed);
    pwdata    = $random(seed);
    lead      = $random(seed);
    in_window = $random(seed);
    pump_high = $random(seed);
    beyond    = $random(seed);
  endtask

  initial begin
    randomise_inputs();
    repeat (ResetCycles) begin
      @(posedge clk);
      #1 randomise_inputs();
    end
    @(posedge clk);
    #1 reset_n = 1'b1;

    repeat (RunCycles) begin
      @(negedge clk);
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_seen[i] = 1'b1;
      end
      samples = samples + 1;
      @(posedge clk);
      #1 randomise_inputs();
    end

    unknown_outputs = 0;
    for (int i = 0; i < OutputBits; i++) unknown_outputs += unknown_seen[i];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
