// Accesses before and after the wake-up time on the model; each early one must give an unknown q and word.
`timescale 1ns / 1ps

module model_wake_tb;
  logic clk = 1'b0, ce = 1'b0, we = 1'b0, sleep = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] q;
  real supply, standby_current, write_time, wake;
  logic asleep;
  int misses = 0;

  botkeep macro (.clk, .ce, .we, .sleep, .a, .d, .q, .vdd(supply), .standby_current, .write_time, .asleep);

  // inputs are set now, the edge comes after delay and clk falls 500 ns later
  task automatic access(input real delay, input logic write, input logic [3:0] address,
                        input logic [15:0] data = 16'h0000);
    ce = 1'b1;
    we = write;
    a = address;
    d = data;
    #(delay);
    clk = 1'b1;
    #500;
    clk = 1'b0;
    ce = 1'b0;
  endtask

  task automatic expect_word(input logic [15:0] word, input string what);
    if (q !== word) begin
      misses++;
      $display("MISS: %s gave q = %b, expected %h", what, q, word);
    end else $display("correct: %s", what);
  endtask

  task automatic expect_unknown(input string what);
    if (q !== 16'hxxxx) begin
      misses++;
      $display("MISS: %s gave q = %b", what, q);
    end else $display("caught: %s", what);
  endtask

  task automatic fall_of_sleep_with_clock_low(input real asleep_time);
    #500;
    sleep = 1'b1;
    #(asleep_time);
    sleep = 1'b0;
  endtask

  initial begin
    #1;
    supply = macro.value[macro.SUPPLY];
    wake = macro.value[macro.WAKE];

    // POWER-UP
    access(500.0, 1'b0, 4'd2);
    expect_unknown("read 500 ns after power-up");

    // WRITE AND READ AFTER THE WAKE-UP
    access(wake, 1'b1, 4'd2, 16'h1234);
    access(500.0, 1'b0, 4'd2);
    expect_word(16'h1234, "read after the wake-up from power-up");

    // SLEEP WITH CLK LOW, THEN A READ 500 NS SHORT
    // the early read also makes word 2 unknown
    fall_of_sleep_with_clock_low(20000.0);
    access(wake - 500.0, 1'b0, 4'd2);
    expect_unknown("read 500 ns short of the wake-up");
    access(wake, 1'b0, 4'd2);
    expect_unknown("word 2 after the early read");

    // SLEEP WITH CLK LOW, AN IDLE EDGE, THEN A READ AT THE WAKE-UP TIME
    access(500.0, 1'b1, 4'd2, 16'hBEEF);
    fall_of_sleep_with_clock_low(20000.0);
    ce = 1'b0;
    #(0.5 * wake);
    clk = 1'b1;
    #100;
    clk = 1'b0;
    access(0.5 * wake - 100.0, 1'b0, 4'd2);
    expect_word(16'hBEEF, "read at the wake-up time after an idle edge");

    // SLEEP FALLS WITH CLK HIGH
    // the latched sleep falls with clk 1000 ns later, so a write at the wake-up time after the pin
    // is early and makes q and word 5 unknown
    access(500.0, 1'b1, 4'd5, 16'h0F0F);
    #500;
    sleep = 1'b1;
    #20000;
    clk = 1'b1;
    #1000;
    sleep = 1'b0;
    #1000;
    clk = 1'b0;
    access(wake - 1000.0, 1'b1, 4'd5, 16'hF0F0);
    expect_unknown("write 1000 ns short of the wake-up after clk fell");
    access(wake, 1'b0, 4'd5);
    expect_unknown("word 5 after the early write");

    // FIRST ACCESS AT THE WAKE-UP TIME AFTER CLK FELL
    #500;
    sleep = 1'b1;
    #20000;
    clk = 1'b1;
    #1000;
    sleep = 1'b0;
    #1000;
    clk = 1'b0;
    access(wake, 1'b1, 4'd5, 16'h5A5A);
    access(500.0, 1'b0, 4'd5);
    expect_word(16'h5A5A, "write at the wake-up time after clk fell");

    $display("model_wake_tb: %0d misses", misses);
    $finish;
  end
endmodule
