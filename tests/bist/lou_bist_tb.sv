`timescale 1ns/1ps

module lou_bist_tb;

  // MODEL FIGURES
  // The specification's limits, not a corner's simulation: access 4.0 ns is the worst
  // the self-test must tolerate.
  localparam real T_ACCESS_NS = 4.0;
  localparam real T_SETUP_NS = 0.5;
  localparam real T_HOLD_NS = 0.2;
  localparam real I_STANDBY_UA = 20.0;   // standby limit, fast corner
  localparam real V_RETENTION = 0.7;     // stretch retention limit

  localparam real SUPPLY = 1.2;
  localparam real PERIOD_NS = 10.0;
  localparam int  CYCLE_LIMIT = 2000;    // a whole run takes about 1,160 cycles

  // The flow holds the self-test's outputs 0.2 ns after the edge and has them valid
  // 0.5 ns before the next one. Every case runs at both ends of that window.
  localparam real EARLY_WIRE_NS = 0.25;
  localparam real LATE_WIRE_NS = 9.4;

  // The bench fixes a faulty cell this long after each edge, well before the next
  // edge can read it.
  localparam real CELL_FAULT_NS = 0.1;

  // FAULTS
  typedef enum {
    CLEAN, STUCK_LOW, STUCK_HIGH, NO_RISE, NO_FALL,
    RISE_SETS_HIGHER, RISE_SETS_LOWER, FALL_CLEARS_HIGHER, FALL_CLEARS_LOWER,
    ADDRESS_SHORT, DATA_LOW, DATA_HIGH
  } fault_t;

  // Single-cell faults sit in word 37, bit 2. A coupling fault's name says whether
  // its victim lies above or below the aggressor.
  localparam int VICTIM_WORD = 37;
  localparam int VICTIM_BIT = 2;
  localparam int LOWER_AGGRESSOR = 12;       // victim above
  localparam int LOWER_AGGRESSOR_BIT = 1;
  localparam int HIGHER_VICTIM = 45;
  localparam int HIGHER_VICTIM_BIT = 3;
  localparam int HIGHER_AGGRESSOR = 50;      // victim below
  localparam int HIGHER_AGGRESSOR_BIT = 0;
  localparam int LOWER_VICTIM = 21;
  localparam int LOWER_VICTIM_BIT = 1;

  // SELF-TEST AND MACRO
  logic       clk = 1'b0;
  logic       rst;
  logic       start;
  logic       done, fail;
  logic       CEN, WEN;
  logic [5:0] A;
  logic [3:0] D;
  logic [3:0] Q;

  logic       routed_CEN, routed_WEN;
  logic [5:0] routed_A;
  logic [3:0] routed_D;
  logic [5:0] macro_A;
  logic [3:0] macro_D;

  real        supply = SUPPLY;
  real        leakage;
  realtime    wire_delay;
  fault_t     fault;

  always #(PERIOD_NS / 2) clk = ~clk;

  lou_bist bist (
    .clk(clk), .rst(rst), .start(start), .done(done), .fail(fail),
    .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q)
  );

  louram #(
    .T_ACCESS_NS(T_ACCESS_NS), .I_STANDBY_UA(I_STANDBY_UA), .V_RETENTION(V_RETENTION),
    .T_SETUP_NS(T_SETUP_NS), .T_HOLD_NS(T_HOLD_NS)
  ) macro (
    .CLK(clk), .CEN(routed_CEN), .WEN(routed_WEN), .A(macro_A), .D(macro_D), .Q(Q),
    .VDD(supply), .I_LEAK_UA(leakage)
  );

  // ROUTED WIRING
  // Transport delay, so every change of a flop arrives whole.
  always @(CEN) routed_CEN <= #(wire_delay) CEN;
  always @(WEN) routed_WEN <= #(wire_delay) WEN;
  always @(A) routed_A <= #(wire_delay) A;
  always @(D) routed_D <= #(wire_delay) D;

  // PIN FAULTS
  always @* begin
    macro_A = routed_A;
    macro_D = routed_D;
    case (fault)
      ADDRESS_SHORT: macro_A[4] = routed_A[3];
      DATA_LOW:      macro_D[2] = 1'b0;
      DATA_HIGH:     macro_D[1] = 1'b1;
      default: ;
    endcase
  end

  // CELL FAULTS
  logic victim_before, aggressor_before;

  task automatic clear_history();
    victim_before = 1'bx;
    aggressor_before = 1'bx;
  endtask

  always @(posedge clk) begin
    #(CELL_FAULT_NS);
    case (fault)
      STUCK_LOW:  macro.mem[VICTIM_WORD][VICTIM_BIT] = 1'b0;
      STUCK_HIGH: macro.mem[VICTIM_WORD][VICTIM_BIT] = 1'b1;

      NO_RISE: begin
        if (victim_before === 1'b0 && macro.mem[VICTIM_WORD][VICTIM_BIT] === 1'b1)
          macro.mem[VICTIM_WORD][VICTIM_BIT] = 1'b0;
        victim_before = macro.mem[VICTIM_WORD][VICTIM_BIT];
      end

      NO_FALL: begin
        if (victim_before === 1'b1 && macro.mem[VICTIM_WORD][VICTIM_BIT] === 1'b0)
          macro.mem[VICTIM_WORD][VICTIM_BIT] = 1'b1;
        victim_before = macro.mem[VICTIM_WORD][VICTIM_BIT];
      end

      RISE_SETS_HIGHER: begin
        if (aggressor_before === 1'b0 && macro.mem[LOWER_AGGRESSOR][LOWER_AGGRESSOR_BIT] === 1'b1)
          macro.mem[HIGHER_VICTIM][HIGHER_VICTIM_BIT] = 1'b1;
        aggressor_before = macro.mem[LOWER_AGGRESSOR][LOWER_AGGRESSOR_BIT];
      end

      RISE_SETS_LOWER: begin
        if (aggressor_before === 1'b0 && macro.mem[HIGHER_AGGRESSOR][HIGHER_AGGRESSOR_BIT] === 1'b1)
          macro.mem[LOWER_VICTIM][LOWER_VICTIM_BIT] = 1'b1;
        aggressor_before = macro.mem[HIGHER_AGGRESSOR][HIGHER_AGGRESSOR_BIT];
      end

      FALL_CLEARS_HIGHER: begin
        if (aggressor_before === 1'b1 && macro.mem[LOWER_AGGRESSOR][LOWER_AGGRESSOR_BIT] === 1'b0)
          macro.mem[HIGHER_VICTIM][HIGHER_VICTIM_BIT] = 1'b0;
        aggressor_before = macro.mem[LOWER_AGGRESSOR][LOWER_AGGRESSOR_BIT];
      end

      FALL_CLEARS_LOWER: begin
        if (aggressor_before === 1'b1 && macro.mem[HIGHER_AGGRESSOR][HIGHER_AGGRESSOR_BIT] === 1'b0)
          macro.mem[LOWER_VICTIM][LOWER_VICTIM_BIT] = 1'b0;
        aggressor_before = macro.mem[HIGHER_AGGRESSOR][HIGHER_AGGRESSOR_BIT];
      end

      default: ;
    endcase
  end

  // PATTERN CYCLES
  // Cycles in RUN, by the pattern of the element being run. A read is checked two
  // cycles after it is issued, so the element in which fail rises can be the one
  // after the read's own.
  int march_cycles, zero_cycles, one_cycles, checker_cycles, inverse_cycles;
  int cycles;
  int fail_element;
  logic counting;

  always @(posedge clk) begin
    if (counting) begin
      cycles++;
      if (fail_element < 0 && fail === 1'b1) fail_element = bist.element;
      if (bist.state == bist.RUN) begin
        if (bist.element <= 4'd5)       march_cycles++;
        else if (bist.element <= 4'd7)  zero_cycles++;
        else if (bist.element <= 4'd9)  one_cycles++;
        else if (bist.element <= 4'd11) checker_cycles++;
        else                            inverse_cycles++;
      end
    end
  end

  // CASES
  int failures = 0;
  int cases = 0;

  task automatic run_case(input string name, input fault_t planted, input logic should_fail);
    string expected, outcome;

    for (int late = 0; late < 2; late++) begin
      @(negedge clk);
      rst = 1'b1;
      start = 1'b0;
      counting = 1'b0;
      wire_delay = late ? LATE_WIRE_NS : EARLY_WIRE_NS;
      fault = planted;
      clear_history();
      for (int word = 0; word < 64; word++) macro.mem[word] = 'x;
      repeat (4) @(negedge clk);

      rst = 1'b0;
      start = 1'b1;
      cycles = 0;
      march_cycles = 0;
      zero_cycles = 0;
      one_cycles = 0;
      checker_cycles = 0;
      inverse_cycles = 0;
      fail_element = -1;
      counting = 1'b1;
      @(negedge clk);
      start = 1'b0;

      while (done !== 1'b1 && cycles < CYCLE_LIMIT) @(negedge clk);
      counting = 1'b0;

      expected = should_fail ? "fail" : "pass";
      if (done !== 1'b1)
        outcome = "unfinished";
      else if (fail === 1'b1)
        outcome = "fail";
      else if (fail === 1'b0)
        outcome = "pass";
      else
        outcome = "unknown";

      cases++;
      if (outcome != expected) failures++;
      $display("case %s wire %.2f ns expect %s got %s %s cycles march %0d zero %0d one %0d checker %0d inverse %0d total %0d fail_element %0d",
               name, wire_delay, expected, outcome, outcome == expected ? "right" : "wrong",
               march_cycles, zero_cycles, one_cycles, checker_cycles, inverse_cycles, cycles, fail_element);
    end
  endtask

  initial begin
    rst = 1'b1;
    start = 1'b0;
    counting = 1'b0;
    fault = CLEAN;
    wire_delay = EARLY_WIRE_NS;
    clear_history();

    $display("model T_ACCESS_NS %.3f ns", T_ACCESS_NS);
    $display("model T_SETUP_NS %.3f ns", T_SETUP_NS);
    $display("model T_HOLD_NS %.3f ns", T_HOLD_NS);
    $display("model I_STANDBY_UA %.3f uA", I_STANDBY_UA);
    $display("model V_RETENTION %.3f V", V_RETENTION);
    $display("bench VDD %.3f V period %.3f ns", SUPPLY, PERIOD_NS);

    run_case("clean", CLEAN, 1'b0);
    run_case("stuck_at_0", STUCK_LOW, 1'b1);
    run_case("stuck_at_1", STUCK_HIGH, 1'b1);
    run_case("no_rise", NO_RISE, 1'b1);
    run_case("no_fall", NO_FALL, 1'b1);
    run_case("coupling_rise_sets_higher", RISE_SETS_HIGHER, 1'b1);
    run_case("coupling_rise_sets_lower", RISE_SETS_LOWER, 1'b1);
    run_case("coupling_fall_clears_higher", FALL_CLEARS_HIGHER, 1'b1);
    run_case("coupling_fall_clears_lower", FALL_CLEARS_LOWER, 1'b1);
    run_case("address_a4_from_a3", ADDRESS_SHORT, 1'b1);
    run_case("data_d2_stuck_0", DATA_LOW, 1'b1);
    run_case("data_d1_stuck_1", DATA_HIGH, 1'b1);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
