// Timed real-number model of the LOURAM macro, one corner per parameter set.
`timescale 1ns/1ps

module louram #(
  parameter real T_ACCESS_NS,    // CLK rise to Q, read
  parameter real I_STANDBY_UA,   // supply current, CLK stopped
  parameter real V_RETENTION,    // least supply that keeps the array
  parameter real T_SETUP_NS,     // inputs settled before CLK rise
  parameter real T_HOLD_NS       // inputs held after CLK rise
) (
  input  logic       CLK,
  input  logic       CEN,
  input  logic       WEN,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q,
  input  real        VDD,
  output real        I_LEAK_UA
);

  localparam int WORDS = 64;

  logic [3:0] mem [0:WORDS-1];
  realtime    control_change;     // latest change of A, WEN or CEN
  realtime    data_change;        // latest change of D
  realtime    last_edge;          // latest CLK rise
  logic       active;             // the cycle of last_edge accesses the array
  logic       writing;
  logic [5:0] address;

  initial begin
    for (int word = 0; word < WORDS; word++) mem[word] = 'x;
    Q = 'x;
    control_change = -1.0e9;
    data_change = -1.0e9;
    last_edge = -1.0e9;
    active = 1'b0;
    writing = 1'b0;
    address = '0;
  end

  // LEAKAGE
  // The standby current is the corner's, drawn whenever the macro is supplied.
  assign I_LEAK_UA = (VDD > 0.0) ? I_STANDBY_UA : 0.0;

  // RETENTION
  always @(VDD) begin
    if (VDD < V_RETENTION) begin
      for (int word = 0; word < WORDS; word++) mem[word] = 'x;
      Q = 'x;
    end
  end

  // READ AND WRITE
  // A late address, WEN or CEN can turn a read into a write anywhere, so it clears
  // the whole array; late data clears the word written.
  always @(posedge CLK) begin
    last_edge = $realtime;
    active = 1'b0;
    writing = 1'b0;

    if (VDD < V_RETENTION) begin
      Q = 'x;
    end else if (CEN !== 1'b1) begin
      active = 1'b1;
      address = A;
      writing = (WEN !== 1'b1);

      if ($realtime - control_change < T_SETUP_NS || (^{CEN, WEN, A}) === 1'bx) begin
        clear_array();
      end else if (writing) begin
        if ($realtime - data_change < T_SETUP_NS)
          mem[A] = 'x;
        else
          mem[A] = D;
      end else begin
        Q <= #(T_ACCESS_NS) mem[A];
      end
    end
  end

  // HOLD
  always @(A or WEN or CEN) begin
    control_change = $realtime;
    if (active && $realtime - last_edge < T_HOLD_NS)
      clear_array();
  end

  always @(D) begin
    data_change = $realtime;
    if (active && writing && $realtime - last_edge < T_HOLD_NS)
      mem[address] = 'x;
  end

  task automatic clear_array();
    for (int word = 0; word < WORDS; word++) mem[word] = 'x;
    Q <= #(T_ACCESS_NS) 'x;
  endtask

endmodule
