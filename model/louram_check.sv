// Measures the model's access time, leakage and retention voltage through its pins.
`timescale 1ns/1ps

module louram_check #(
  parameter real T_ACCESS_NS,
  parameter real I_STANDBY_UA,
  parameter real V_RETENTION,
  parameter real T_SETUP_NS,
  parameter real T_HOLD_NS,
  parameter real SUPPLY
);

  localparam real PERIOD_NS = 10.0;
  localparam real INPUT_DELAY_NS = 1.0;   // inputs move 1 ns after each rising edge

  logic       clk = 1'b0;
  logic       cen = 1'b1;
  logic       wen = 1'b1;
  logic [5:0] address = '0;
  logic [3:0] data = '0;
  logic [3:0] q;
  real        vdd;
  real        leakage;
  realtime    edge_time;
  realtime    q_time;
  integer     kept_mv;

  louram #(
    .T_ACCESS_NS(T_ACCESS_NS),
    .I_STANDBY_UA(I_STANDBY_UA),
    .V_RETENTION(V_RETENTION),
    .T_SETUP_NS(T_SETUP_NS),
    .T_HOLD_NS(T_HOLD_NS)
  ) dut (
    .CLK(clk), .CEN(cen), .WEN(wen), .A(address), .D(data), .Q(q),
    .VDD(vdd), .I_LEAK_UA(leakage)
  );

  always @(q) q_time = $realtime;

  // One cycle: the inputs change INPUT_DELAY_NS after a rising edge and are taken
  // at the next one.
  task automatic cycle(input logic enable, input logic write, input logic [5:0] word,
                       input logic [3:0] value);
    #(INPUT_DELAY_NS);
    cen = ~enable;
    wen = ~write;
    address = word;
    data = value;
    #(PERIOD_NS / 2.0 - INPUT_DELAY_NS) clk = 1'b1;
    edge_time = $realtime;
    #(PERIOD_NS / 2.0) clk = 1'b0;
  endtask

  initial begin
    vdd = SUPPLY;

    // ACCESS
    // Q is 0000 from a read of word 0, then a read of word 63 holding 1111 moves it.
    cycle(1, 1, 6'd0, 4'b0000);
    cycle(1, 1, 6'd63, 4'b1111);
    cycle(1, 0, 6'd0, 4'b0000);
    cycle(0, 0, 6'd0, 4'b0000);
    if (q !== 4'b0000) $fatal(1, "model check: read of word 0 gave %b", q);
    cycle(1, 0, 6'd63, 4'b0000);
    if (q !== 4'b1111) $fatal(1, "model check: read of word 63 gave %b", q);
    $display("t_access_ns = %.4f", q_time - edge_time);

    // LEAKAGE
    cycle(0, 0, 6'd0, 4'b0000);
    $display("i_standby_ua = %.4f", leakage);

    // RETENTION
    // The supply is lowered in 1 mV steps with the clock stopped, then restored and
    // word 63 read back; the last step that keeps it is the retention voltage.
    kept_mv = -1;
    for (integer level = $rtoi(SUPPLY * 1000.0 + 0.5); level >= 0; level--) begin
      cycle(1, 1, 6'd63, 4'b1111);
      #(PERIOD_NS) vdd = level / 1000.0;
      #(PERIOD_NS) vdd = SUPPLY;
      cycle(1, 0, 6'd63, 4'b0000);
      cycle(0, 0, 6'd0, 4'b0000);
      if (q !== 4'b1111) break;
      kept_mv = level;
    end
    if (kept_mv < 0) $fatal(1, "model check: word 63 lost at the corner's own supply");
    $display("drv_mv = %0d", kept_mv);
    $finish;
  end

endmodule
