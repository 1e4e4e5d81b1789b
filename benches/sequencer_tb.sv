`timescale 1ns / 1ps

module sequencer_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] amplitude = '0;
  logic [7:0] pulses = '0;
  logic [7:0] period = '0;

  logic [4:0] dac_code, model_dac_code;
  logic       inject, model_inject;
  logic       test_en, model_test_en;
  logic       busy, model_busy;

  sequencer dut (.*);

  sequencer_model model (
      .clk, .rst_n, .start, .amplitude, .pulses, .period,
      .dac_code(model_dac_code),
      .inject  (model_inject),
      .test_en (model_test_en),
      .busy    (model_busy)
  );

  always #50 clk = ~clk;

  int    failures = 0;
  int    cycle = 0;
  int    reported = 0;
  int    seed = 1729;
  bit    noise = 0;
  string name = "power_up";

  int case_failures;
  int rises;
  int high_cycles;
  int busy_cycles;
  int lead_cycles;
  bit last_inject;

  // comparison

  task automatic miss(input string what, input int actual, input int expected);
    failures++;
    if (reported < 12)
      $display("mismatch cycle %0d case %s %s: sequencer %0d, model %0d", cycle, name, what, actual,
               expected);
    reported++;
  endtask

  task automatic compare();
    if (dac_code !== model_dac_code) miss("dac_code", dac_code, model_dac_code);
    if (inject !== model_inject) miss("inject", inject, model_inject);
    if (test_en !== model_test_en) miss("test_en", test_en, model_test_en);
    if (busy !== model_busy) miss("busy", busy, model_busy);

    if (busy === 1'b1) busy_cycles++;
    if (busy === 1'b1 && rises == 0 && inject !== 1'b1) lead_cycles++;
    if (inject === 1'b1) high_cycles++;
    if (inject === 1'b1 && !last_inject) rises++;
    last_inject = (inject === 1'b1);
  endtask

  task automatic cleared();
    if (dac_code !== 5'd0) miss("dac_code in reset", dac_code, 0);
    if (inject !== 1'b0) miss("inject in reset", inject, 0);
    if (test_en !== 1'b0) miss("test_en in reset", test_en, 0);
    if (busy !== 1'b0) miss("busy in reset", busy, 0);
  endtask

  // stimulus

  task automatic wiggle();
    amplitude = $random(seed);
    pulses = $random(seed);
    period = $random(seed);
    start = ($random(seed) & 7) == 0;
  endtask

  task automatic step(input int count);
    repeat (count) begin
      @(posedge clk);
      #10;
      cycle++;
      compare();
      if (noise) wiggle();
    end
  endtask

  task automatic issue(input logic [4:0] code, input logic [7:0] steps, input logic [7:0] length);
    amplitude = code;
    pulses = steps;
    period = length;
    start = 1'b1;
    step(1);
    start = 1'b0;
  endtask

  function automatic int effective(input logic [7:0] length);
    return (length < 2) ? 2 : length;
  endfunction

  function automatic int duration(input logic [7:0] steps, input logic [7:0] length);
    return 16 + 16 * effective(length) * (steps + 1);
  endfunction

  task automatic run(input logic [4:0] code, input logic [7:0] steps, input logic [7:0] length);
    issue(code, steps, length);
    step(duration(steps, length) + 3);
  endtask

  // cases

  task automatic open_case(input string label);
    name = label;
    case_failures = failures;
    rises = 0;
    high_cycles = 0;
    busy_cycles = 0;
    lead_cycles = 0;
  endtask

  // the shape counts are checked against the cycle arithmetic, not against the model
  task automatic close_case(input int steps, input int high, input int lead, input int length);
    if (rises != steps) miss("inject rises", rises, steps);
    if (high_cycles != high) miss("inject high cycles", high_cycles, high);
    if (lead_cycles != lead) miss("lead cycles", lead_cycles, lead);
    if (busy_cycles != length) miss("busy cycles", busy_cycles, length);
    if (failures == case_failures) $display("case %s: pass", name);
    else $display("case %s: %0d mismatches", name, failures - case_failures);
  endtask

  task automatic close_single(input logic [7:0] steps, input logic [7:0] length);
    close_case(steps, 8 * effective(length) * steps, 16, duration(steps, length));
  endtask

  task automatic close_idle();
    close_case(0, 0, 0, 0);
  endtask

  task automatic reset_after(input string label, input int cycles);
    open_case(label);
    if (cycles >= 0) begin
      issue(21, 3, 2);
      step(cycles);
    end

    // assert mid-cycle with start held high, since the clear must not wait for an edge
    start = 1'b1;
    amplitude = 5'd17;
    pulses = 8'd2;
    period = 8'd0;
    #20 rst_n = 1'b0;
    #1 cleared();
    compare();
    step(3);
    cleared();
    start = 1'b0;
    #20 rst_n = 1'b1;
    step(4);
    if (failures == case_failures) $display("case %s: pass", name);
    else $display("case %s: %0d mismatches", name, failures - case_failures);

    open_case({label, "_recovery"});
    run(5, 1, 2);
    close_single(1, 2);
  endtask

  initial begin
    #230 rst_n = 1'b1;
    step(2);

    open_case("idle");
    step(20);
    close_idle();

    open_case("single_step");
    run(6, 1, 2);
    close_single(1, 2);

    open_case("three_steps_period_3");
    run(6, 3, 3);
    close_single(3, 3);

    open_case("period_0_as_2");
    run(9, 2, 0);
    close_single(2, 0);

    open_case("period_1_as_2");
    run(9, 2, 1);
    close_single(2, 1);

    open_case("pulses_0");
    issue(31, 0, 4);
    step(60);
    close_idle();

    open_case("start_in_lead_high_low_tail");
    issue(12, 2, 2);
    step(5);
    issue(3, 9, 7);
    step(16);
    issue(3, 9, 7);
    step(20);
    issue(3, 9, 7);
    step(50);
    issue(3, 9, 7);
    step(duration(2, 2) - 1 - 5 - 1 - 16 - 1 - 20 - 1 - 50 - 1 + 3);
    close_single(2, 2);

    // inputs move while busy and must not reach the outputs
    open_case("inputs_latched");
    issue(7, 2, 2);
    amplitude = 5'd30;
    pulses = 8'd200;
    period = 8'd0;
    step(duration(2, 2) + 3);
    close_single(2, 2);

    open_case("start_on_last_busy_edge");
    issue(8, 1, 2);
    step(duration(1, 2) - 1);
    issue(4, 1, 2);
    step(20);
    close_single(1, 2);

    open_case("back_to_back");
    issue(8, 1, 2);
    step(duration(1, 2));
    issue(4, 2, 1);
    step(duration(2, 2));
    issue(2, 1, 3);
    step(duration(1, 3) + 3);
    close_case(4, 8 * (2 * 1 + 2 * 2 + 3 * 1), 16,
               duration(1, 2) + duration(2, 1) + duration(1, 3));

    open_case("amplitude_31_pulses_255");
    run(31, 255, 2);
    close_single(255, 2);

    open_case("period_255");
    run(1, 1, 255);
    close_single(1, 255);

    reset_after("reset_idle", -1);
    reset_after("reset_lead", 5);
    reset_after("reset_high", 16 + 3);
    reset_after("reset_low", 16 + 16 + 3);
    reset_after("reset_tail", 16 + 3 * 32 + 5);
    reset_after("reset_last_tail_cycle", 16 + 4 * 32 - 1);

    // seeded commands, with inputs and start moving while busy
    open_case("seeded");
    repeat (40) begin
      logic [4:0] code;
      logic [7:0] steps;
      logic [7:0] length;
      code = $random(seed);
      steps = (($random(seed) & 7) == 0) ? 8'd0 : 8'd1 + ($random(seed) & 3);
      length = $unsigned($random(seed)) % 6;
      issue(code, steps, length);
      noise = 1;
      step(duration(steps, length) - 1);
      noise = 0;
      start = 1'b0;
      step(1 + ($random(seed) & 3));
    end
    if (failures == case_failures) $display("case %s: pass", name);
    else $display("case %s: %0d mismatches", name, failures - case_failures);

    $display("cycles = %0d", cycle);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
