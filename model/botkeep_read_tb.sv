// Read of discharging and non-discharging words on the model, printing each edge and each change of q.
`timescale 1ns / 1ps

module botkeep_read_tb;
  localparam real PERIOD = 1000.0;
  localparam real HIGH = 500.0;
  localparam real HOLD = 60.0;

  logic clk = 1'b0, ce = 1'b0, we = 1'b0, sleep = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] q;
  real supply, standby_current, write_time;
  logic asleep;
  int zero_word, one_word;
  real wake;

  botkeep macro (.clk, .ce, .we, .sleep, .a, .d, .q, .vdd(supply), .standby_current, .write_time, .asleep);

  always @(q) $display("q %0.3f %b", $realtime, q);

  // Inputs change HOLD after the previous edge; the clock falls HIGH after its edge.
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    ce = 1'b1;
    we = write;
    a = address;
    d = data;
    #(PERIOD - HOLD);
    clk = 1'b1;
    if (write) $display("edge %0.3f write %0d", $realtime, address);
    else $display("edge %0.3f read %0d", $realtime, address);
    fork
      #(HIGH) clk = 1'b0;
    join_none
    #(HOLD);
  endtask

  initial begin
    if (!$value$plusargs("zero_word=%d", zero_word)) $fatal(1, "no +zero_word=");
    if (!$value$plusargs("one_word=%d", one_word)) $fatal(1, "no +one_word=");
    #1;
    supply = macro.value[macro.SUPPLY];
    wake = macro.value[macro.WAKE];

    // WAKE-UP FROM POWER-UP
    #(wake);

    // WRITE, THEN READ ZEROS, ONES, ZEROS
    access(1'b1, zero_word[3:0], 16'h0000);
    access(1'b1, one_word[3:0], 16'hFFFF);
    access(1'b0, zero_word[3:0], 16'h0000);
    access(1'b0, one_word[3:0], 16'h0000);
    access(1'b0, zero_word[3:0], 16'h0000);
    ce = 1'b0;
    #(PERIOD);
    $display("figure t_rbl_model_ns %0.4f", macro.bitline_delay);
    $display("figure t_write_model_ns %0.4f", write_time);
    $display("figure standby_current_a %0.6e", standby_current);
    $finish;
  end
endmodule
