`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int Instances = 4;

  logic ticking = 1'bx;
  bit   joined = 0;

  logic [Instances-1:0] clk;
  logic [Instances-1:0] rst_n = 4'bxx0x;
  logic [Instances-1:0] start;
  logic [4:0] amplitude[Instances];
  logic [7:0] pulses[Instances];
  logic [7:0] period[Instances];

  logic [4:0] dac_code[Instances];
  logic [Instances-1:0] inject;
  logic [Instances-1:0] test_en;
  logic [Instances-1:0] busy;
  logic [Instances-1:0] started = '0;

  genvar i;
  generate
    for (i = 0; i < Instances; i++) begin : instance_
      sequencer dut (
          .clk      (clk[i]),
          .rst_n    (rst_n[i]),
          .start    (start[i]),
          .amplitude(amplitude[i]),
          .pulses   (pulses[i]),
          .period   (period[i]),
          .dac_code (dac_code[i]),
          .inject   (inject[i]),
          .test_en  (test_en[i]),
          .busy     (busy[i])
      );
    end
  endgenerate

  // the first instance sees no clock edge until its inputs are driven
  assign clk[0] = joined ? ticking : 1'bx;
  assign clk[Instances-1:1] = {(Instances - 1) {ticking}};

  function automatic string label(input int which);
    case (which)
      0: return "stopped_clock";
      1: return "reset_from_time_zero";
      2: return "floating_inputs";
      default: return "command_held_in_reset";
    endcase
  endfunction

  int unknown_outputs = 0;
  int checks = 0;

  task automatic flag(input int which, input string port);
    unknown_outputs++;
    if (unknown_outputs <= 40) $display("unknown at %0d ns: %s %s", $time, label(which), port);
  endtask

  task automatic check(input int which);
    checks++;
    if ($isunknown(dac_code[which])) flag(which, "dac_code");
    if ($isunknown(inject[which])) flag(which, "inject");
    if ($isunknown(test_en[which])) flag(which, "test_en");
    if ($isunknown(busy[which])) flag(which, "busy");
    if (busy[which] === 1'b1) started[which] = 1'b1;
  endtask

  task automatic drive(input logic go);
    for (int k = 0; k < Instances; k++) begin
      start[k] = go;
      amplitude[k] = 5'd13;
      pulses[k] = 8'd2;
      period[k] = 8'd0;
    end
  endtask

  initial begin
    for (int k = 0; k < Instances; k++) begin
      start[k] = 1'bx;
      amplitude[k] = 'x;
      pulses[k] = 'x;
      period[k] = 'x;
    end
    start[2] = 1'bz;
    amplitude[2] = 'z;
    pulses[2] = 'z;
    period[2] = 'z;
    start[3] = 1'b1;
    amplitude[3] = 5'd31;
    pulses[3] = 8'd3;
    period[3] = 8'd4;

    // power-up with every register unknown
    #100 ticking = 1'b0;
    rst_n[0] = 1'b0;
    rst_n[2] = 1'b0;
    rst_n[3] = 1'b0;
    #1 check(0);
    check(2);
    check(3);

    // rst_n low from time zero gives no falling edge, so that instance is cleared by its first clock
    repeat (9) begin
      @(negedge ticking);
      for (int k = 0; k < Instances; k++) check(k);
    end

    drive(1'b0);
    joined = 1;
    @(negedge ticking);
    for (int k = 0; k < Instances; k++) check(k);

    #20 rst_n = '1;
    repeat (3) begin
      @(negedge ticking);
      for (int k = 0; k < Instances; k++) check(k);
    end

    drive(1'b1);
    @(negedge ticking);
    for (int k = 0; k < Instances; k++) check(k);
    drive(1'b0);
    repeat (130) begin
      @(negedge ticking);
      for (int k = 0; k < Instances; k++) check(k);
    end

    for (int k = 0; k < Instances; k++)
      if (!started[k]) $display("note: %s never raised busy", label(k));
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  always #50 if (ticking !== 1'bx) ticking = ~ticking;

endmodule
