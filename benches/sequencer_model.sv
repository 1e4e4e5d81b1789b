`timescale 1ns / 1ps

// cycle-level reference of the test-mode sequencer, counted from the cycle that accepts start
module sequencer_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] amplitude,
    input  logic [7:0] pulses,
    input  logic [7:0] period,
    output logic [4:0] dac_code,
    output logic       inject,
    output logic       test_en,
    output logic       busy
);

  localparam int Lead = 16;

  bit active;
  int elapsed;
  int steps;
  int step_cycles;
  bit [4:0] code;

  function automatic int clamped(input logic [7:0] value);
    return (value < 2) ? 2 : int'(value);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active = 0;
      elapsed = 0;
    end else if (!active) begin
      if (start && pulses != 0) begin
        active = 1;
        elapsed = 0;
        steps = pulses;
        step_cycles = 16 * clamped(period);
        code = amplitude;
      end
    end else begin
      elapsed = elapsed + 1;
      if (elapsed == Lead + step_cycles * (steps + 1)) active = 0;
    end
  end

  always_comb begin
    test_en  = active;
    busy     = active;
    dac_code = active ? code : 5'd0;
    inject   = active && elapsed >= Lead && elapsed - Lead < step_cycles * steps
               && (elapsed - Lead) % step_cycles < step_cycles / 2;
  end

endmodule
