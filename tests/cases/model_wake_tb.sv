// Accesses that break the wake-up rule on the model, each of which must give an unknown q.
`timescale 1ns / 1ps

module model_wake_tb;
  logic clk = 1'b0, ce = 1'b0, we = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] q;
  real supply, standby_current, write_time;
  logic standby;
  int misses = 0;

  botkeep macro (.clk, .ce, .we, .a, .d, .q, .vdd(supply), .standby_current, .write_time, .standby);

  task automatic edge_after(input real delay);
    #(delay);
    clk = 1'b1;
    #500;
    clk = 1'b0;
  endtask

  task automatic expect_unknown(input string what);
    if (!$isunknown(q)) begin
      misses++;
      $display("MISS: %s gave q = %b", what, q);
    end else $display("caught: %s", what);
  endtask

  initial begin
    #1;
    supply = macro.value[macro.SUPPLY];

    // WRITE AND READ AFTER A PROPER WAKE-UP
    ce = 1'b1;
    we = 1'b1;
    a = 4'd2;
    d = 16'h1234;
    edge_after(macro.value[macro.WAKE]);
    we = 1'b0;
    edge_after(500);
    if (q !== 16'h1234) begin
      misses++;
      $display("MISS: read after wake-up gave %h", q);
    end

    // THREE IDLE CYCLES, THEN A READ AT FULL SPEED
    ce = 1'b0;
    repeat (3) edge_after(500);
    ce = 1'b1;
    a = 4'd2;
    edge_after(500);
    expect_unknown("read after three idle cycles without wake-up");

    // STANDBY, THEN A WAKE-UP ONE MICROSECOND SHORT
    ce = 1'b0;
    #(macro.value[macro.STANDBY_ENTRY] + 1000.0);
    ce = 1'b1;
    edge_after(macro.value[macro.WAKE] - 1000.0);
    expect_unknown("read after a short wake-up");
    $display("model_wake_tb: %0d misses", misses);
    $finish;
  end
endmodule
