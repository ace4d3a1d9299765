`timescale 1ns/1ps

module lou_bist_reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  RESET_CYCLES = 3;
  localparam int  OUTPUT_BITS = 14;     // done, fail, CEN, WEN, A, D

  // Q stays unknown: nothing the self-test reads may leak into its outputs.
  logic       clk = 1'b0;
  logic       rst;
  logic [3:0] Q = 'x;

  always #(PERIOD_NS / 2) clk = ~clk;

  // One self-test waits with start low, the other is told to start during reset.
  logic       idle_done, idle_fail, idle_CEN, idle_WEN;
  logic [5:0] idle_A;
  logic [3:0] idle_D;
  logic       started_done, started_fail, started_CEN, started_WEN;
  logic [5:0] started_A;
  logic [3:0] started_D;

  lou_bist idle (
    .clk(clk), .rst(rst), .start(1'b0), .done(idle_done), .fail(idle_fail),
    .CEN(idle_CEN), .WEN(idle_WEN), .A(idle_A), .D(idle_D), .Q(Q)
  );

  lou_bist started (
    .clk(clk), .rst(rst), .start(1'b1), .done(started_done), .fail(started_fail),
    .CEN(started_CEN), .WEN(started_WEN), .A(started_A), .D(started_D), .Q(Q)
  );

  // CHECKS
  int unknown_outputs = 0;

  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
    int count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  // Power-up is shown, not counted, to prove the flops start unknown.
  task automatic check(input string instance_name, input string phase,
                       input logic [OUTPUT_BITS-1:0] outputs);
    int count;
    count = unknown_bits(outputs);
    if (phase != "power_up") unknown_outputs += count;
    $display("check %s %s outputs %b unknown %0d of %0d", instance_name, phase, outputs, count,
             OUTPUT_BITS);
  endtask

  task automatic check_both(input string phase);
    check("idle", phase, {idle_done, idle_fail, idle_CEN, idle_WEN, idle_A, idle_D});
    check("started", phase, {started_done, started_fail, started_CEN, started_WEN, started_A,
                             started_D});
  endtask

  // SEQUENCE
  // Every flop powers up unknown, as Icarus leaves a logic variable.
  initial begin
    rst = 1'b1;
    #1;
    check_both("power_up");
    repeat (RESET_CYCLES) @(negedge clk);
    check_both("reset");

    rst = 1'b0;
    @(negedge clk);
    check_both("released");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
