// Self-checking testbench of the Botkeep model: words, idle cycles, standby and wake-up.
`timescale 1ns / 1ps

module botkeep_tb;
  localparam real PERIOD = 1000.0;
  localparam real HIGH = 500.0;
  localparam real HOLD = 60.0;      // inputs change this long after each rising edge
  localparam real SAMPLE = 480.0;   // q is judged this long after its read edge
  localparam logic [15:0] CHECKER = 16'hA5C3;

  logic clk = 1'b0, ce = 1'b0, we = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] q;
  real supply, standby_current, write_time;
  logic standby;

  botkeep macro (.clk, .ce, .we, .a, .d, .q, .vdd(supply), .standby_current, .write_time, .standby);

  logic [15:0] expected [0:15];
  logic [15:0] last_word;
  int errors = 0;
  int samples = 0;
  int bits_checked = 0;
  real quiet_from = 0.0;   // q may change only before this time, within a read's access

  // OUTPUT MONITOR
  always @(q) begin
    if (samples > 0 && $isunknown(q)) begin
      errors++;
      $display("ERROR %0.1f ns: q is unknown or floating: %b", $realtime, q);
    end
    if ($realtime > quiet_from) begin
      errors++;
      $display("ERROR %0.1f ns: q changed outside a read: %h", $realtime, q);
    end
  end

  task automatic check_output(input logic [15:0] word, input string what);
    bits_checked += 16;
    if (q !== word) begin
      errors += $countones(q ^ word) + $countbits(q, 1'bx, 1'bz);
      $display("ERROR %0.1f ns: %s: q = %b, expected %b", $realtime, what, q, word);
    end
  endtask

  // CYCLES
  // Inputs change HOLD after the previous edge; the clock falls HIGH after its edge. The check of
  // a cycle waits for its sample time in a process of its own, since the next cycle's inputs move
  // before it.
  logic [15:0] pending_word;
  string pending_what = "";

  logic [15:0] checked_word;
  string checked_what;

  always @(posedge clk) begin
    checked_word = pending_word;
    checked_what = pending_what;
    pending_what = "";
    if (checked_what != "") begin
      #(SAMPLE);
      check_output(checked_word, checked_what);
      samples++;
    end
  end

  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    ce = enable;
    we = write;
    a = address;
    d = data;
    #(PERIOD - HOLD);
    clk = 1'b1;
    if (enable && !write) quiet_from = $realtime + macro.access_time() + 0.01;
    fork
      #(HIGH) clk = 1'b0;
    join_none
    #(HOLD);
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    cycle(1'b1, 1'b1, address, data);
    expected[address] = data;
  endtask

  task automatic read_word(input logic [3:0] address);
    last_word = expected[address];
    pending_word = expected[address];
    pending_what = $sformatf("read of word %0d", address);
    cycle(1'b1, 1'b0, address, ~expected[address]);
  endtask

  // ce low at the edge while we, a and d move; q must keep the last word read
  task automatic idle_cycle(input logic [3:0] address);
    pending_word = last_word;
    pending_what = "idle cycle";
    cycle(1'b0, 1'b1, address, ~expected[address]);
  endtask

  // ce high with clk low for the wake-up time before the next edge
  task automatic wake_up();
    clk = 1'b0;
    ce = 1'b1;
    #(macro.value[macro.WAKE] - PERIOD + HOLD);
  endtask

  task automatic standby_phase(input logic clock_high);
    ce = 1'b0;
    #(PERIOD);
    clk = clock_high;
    #(macro.value[macro.STANDBY_ENTRY] + 5.0 * PERIOD);
    if (standby !== 1'b1) begin
      errors++;
      $display("ERROR %0.1f ns: no standby after ce low for %0.0f ns", $realtime, macro.value[macro.STANDBY_ENTRY]);
    end
    check_output(last_word, clock_high ? "standby, clk high" : "standby, clk low");
    clk = 1'b0;
    #(PERIOD);
    wake_up();
    if (standby !== 1'b0) begin
      errors++;
      $display("ERROR %0.1f ns: standby still asserted with ce high", $realtime);
    end
  endtask

  initial begin
    #1;
    supply = macro.value[macro.SUPPLY];
    #(PERIOD);
    wake_up();

    // EVERY WORD, BOTH POLARITIES
    for (int address = 0; address < 16; address++) write_word(address, CHECKER ^ (address * 16'h1111));
    for (int address = 0; address < 16; address++) read_word(address);
    for (int address = 0; address < 16; address++) write_word(address, ~expected[address]);
    for (int address = 0; address < 16; address++) read_word(address);
    write_word(4'd7, 16'h0000);
    write_word(4'd8, 16'hFFFF);
    read_word(4'd7);
    read_word(4'd8);
    read_word(4'd7);

    // IDLE CYCLES AT FULL SPEED
    read_word(4'd5);
    idle_cycle(4'd5);
    read_word(4'd6);
    idle_cycle(4'd6);
    idle_cycle(4'd5);
    read_word(4'd5);
    read_word(4'd6);

    // MORE THAN TWO IDLE CYCLES, THEN WAKE-UP
    for (int count = 0; count < 10; count++) idle_cycle(count[3:0]);
    wake_up();
    read_word(4'd9);
    write_word(4'd9, 16'h5A5A);
    read_word(4'd9);

    // STANDBY, CLK PARKED LOW AND THEN HIGH
    standby_phase(1'b0);
    read_word(4'd0);
    read_word(4'd15);
    standby_phase(1'b1);
    write_word(4'd3, 16'hC33C);
    for (int address = 0; address < 16; address++) read_word(address);

    // EXPOSED FIGURES
    if (!(standby_current > 0.0) || !(write_time > 0.0) || write_time >= HIGH) begin
      errors++;
      $display("ERROR: standby current %g A or write time %g ns out of range", standby_current, write_time);
    end

    ce = 1'b0;
    #(PERIOD);
    if (errors != 0) $fatal(1, "botkeep_tb: %0d errors in %0d bits checked", errors, bits_checked);
    $display("botkeep_tb: PASS, %0d bits checked over %0d samples", bits_checked, samples);
    $finish;
  end
endmodule
