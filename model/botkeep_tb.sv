// Self-checking testbench of the Botkeep model: words, idle cycles, sleep, wake-up and the read window.
`timescale 1ns / 1ps

module botkeep_tb;
  localparam real PERIOD = 1000.0;
  localparam real HIGH = 500.0;
  localparam real HOLD = 60.0;      // inputs change this long after each rising edge
  localparam real SAMPLE = 480.0;   // q is judged this long after its read edge
  localparam real ASLEEP = 100000.0;
  localparam logic [15:0] CHECKER = 16'hA5C3;

  logic clk = 1'b0, ce = 1'b0, we = 1'b0, sleep = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] q;
  real supply, standby_current, write_time;
  logic asleep;

  botkeep macro (.clk, .ce, .we, .sleep, .a, .d, .q, .vdd(supply), .standby_current, .write_time, .asleep);

  logic [15:0] expected [0:15];
  logic [15:0] shown = 'x;              // the word on q after the last read
  logic [15:0] unknown_allowed = '0;    // bits that may be unknown now
  int errors = 0;
  int samples = 0;
  int bits_checked = 0;
  int windows_checked = 0;
  real quiet_from = 0.0;   // q may change only before this time, within a read's access

  // OUTPUT MONITOR
  // A bit set in unknown_allowed reads as one here, so only the other bits are judged.
  always @(q) begin
    if ($isunknown(q | unknown_allowed)) begin
      errors++;
      $display("ERROR %0.1f ns: q is unknown or floating outside a read's window: %b", $realtime, q);
    end
    if ($realtime > quiet_from) begin
      errors++;
      $display("ERROR %0.1f ns: q changed outside a read: %h", $realtime, q);
    end
  end

  task automatic check_output(input logic [15:0] word, input string what);
    bits_checked += 16;
    samples++;
    if (q !== word) begin
      errors += $countones(q ^ word) + $countbits(q, 1'bx, 1'bz);
      $display("ERROR %0.1f ns: %s: q = %b, expected %b", $realtime, what, q, word);
    end
  endtask

  task automatic check_asleep(input logic level, input string what);
    if (asleep !== level) begin
      errors++;
      $display("ERROR %0.1f ns: %s: asleep = %b, expected %b", $realtime, what, asleep, level);
    end
  endtask

  // READ WINDOW
  // A bit that reads zero while q shows anything but a one must be unknown from the read edge plus
  // clk to rclk until its access time, and every bit must be valid from the access time on.
  task automatic follow_read(input logic [15:0] word, input string what);
    logic [15:0] glitch;
    real opens, closes;
    for (int k = 0; k < 16; k++) begin
      glitch[k] = (word[k] === 1'b0) && (shown[k] !== 1'b1);
      unknown_allowed[k] = glitch[k] || $isunknown(shown[k]);
    end
    opens = macro.value[macro.CLOCK_TO_READ_CLOCK];
    closes = macro.zero_delay;
    quiet_from = $realtime + macro.access_time() + 0.01;
    fork
      begin
        #(0.5 * (opens + closes));
        if (glitch != 0) windows_checked++;
        for (int k = 0; k < 16; k++)
          if (glitch[k] && q[k] !== 1'bx) begin
            errors++;
            $display("ERROR %0.1f ns: %s: bit %0d is %b inside the read window, not unknown",
                     $realtime, what, k, q[k]);
          end
        #(macro.access_time() + 0.01 - 0.5 * (opens + closes));
        unknown_allowed = '0;
        check_output(word, {what, " at the access time"});
        #(SAMPLE - macro.access_time() - 0.01);
        check_output(word, what);
      end
    join_none
    shown = word;
  endtask

  task automatic follow_hold(input real after, input string what);
    logic [15:0] word;
    word = shown;
    fork
      begin
        #(after);
        check_output(word, what);
      end
    join_none
  endtask

  // CYCLES
  // Inputs change HOLD after the previous edge and the clock falls high_time after its edge.
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data, input real period = PERIOD, input real high_time = HIGH);
    ce = enable;
    we = write;
    a = address;
    d = data;
    #(period - HOLD);
    clk = 1'b1;
    fork
      #(high_time) clk = 1'b0;
    join_none
    #(HOLD);
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    cycle(1'b1, 1'b1, address, data);
    expected[address] = data;
  endtask

  task automatic read_word(input logic [3:0] address);
    ce = 1'b1;
    we = 1'b0;
    a = address;
    d = ~expected[address];
    #(PERIOD - HOLD);
    clk = 1'b1;
    follow_read(expected[address], $sformatf("read of word %0d", address));
    fork
      #(HIGH) clk = 1'b0;
    join_none
    #(HOLD);
  endtask

  // ce low at the edge while we, a and d move; q must keep the last word read
  task automatic idle_cycles(input int count, input real period = PERIOD);
    for (int k = 0; k < count; k++) begin
      cycle(1'b0, 1'b1, k[3:0], ~expected[k[3:0]], period, 0.5 * period);
      follow_hold(0.9 * period - HOLD, $sformatf("idle cycle %0d of %0d at %0.0f ns", k + 1, count, period));
    end
    if (period > PERIOD) #(period - PERIOD);
  endtask

  // edges with ce and we high in sleep, towards every word with other data, change nothing
  task automatic sleeping_cycles();
    for (int k = 0; k < 16; k++) begin
      cycle(1'b1, 1'b1, k[3:0], ~expected[k[3:0]]);
      follow_hold(SAMPLE - HOLD, "edge in sleep");
    end
  endtask

  task automatic read_every_word();
    for (int address = 0; address < 16; address++) read_word(address);
  endtask

  initial begin
    #1;
    supply = macro.value[macro.SUPPLY];
    #(macro.value[macro.WAKE] - PERIOD + HOLD);

    // EVERY WORD, BOTH POLARITIES
    for (int address = 0; address < 16; address++) write_word(address, CHECKER ^ (address * 16'h1111));
    read_every_word();
    for (int address = 0; address < 16; address++) write_word(address, ~expected[address]);
    read_every_word();

    // SECOND READS OF ZEROS AND OF ONES
    write_word(4'd7, 16'h0000);
    write_word(4'd8, 16'hFFFF);
    read_word(4'd7);
    read_word(4'd7);
    read_word(4'd8);
    read_word(4'd8);
    read_word(4'd7);

    // IDLE CYCLES AT ANY COUNT AND CLOCK RATE
    read_word(4'd5);
    idle_cycles(1);
    read_word(4'd6);
    idle_cycles(2);
    read_word(4'd5);
    idle_cycles(3);
    read_word(4'd6);
    idle_cycles(100);
    read_word(4'd9);
    idle_cycles(40, 100.0);
    read_word(4'd10);
    idle_cycles(3, 50000.0);
    write_word(4'd9, 16'h5A5A);
    read_word(4'd9);

    // ce low with clk parked low for longer than any idle rule
    ce = 1'b0;
    follow_hold(ASLEEP, "ce low with clk parked low");
    #(ASLEEP + PERIOD - HOLD);
    read_word(4'd9);

    // SLEEP WITH CLK PARKED LOW
    // sleep acts at once; the clock then runs through sleep with ce and we high, and parks low
    #(HIGH - HOLD + 10.0);
    sleep = 1'b1;
    #1 check_asleep(1'b1, "sleep rose with clk low");
    #(PERIOD - HIGH - 10.0 - 1.0 + HOLD);
    sleeping_cycles();
    ce = 1'b0;
    follow_hold(ASLEEP, "sleep with clk parked low");
    #(ASLEEP + HIGH);
    sleep = 1'b0;
    #1 check_asleep(1'b0, "sleep fell with clk low");
    #(macro.value[macro.WAKE] - 1.0 - PERIOD + HOLD);
    read_word(4'd0);
    read_word(4'd15);
    write_word(4'd15, ~expected[4'd15]);
    read_word(4'd15);

    // SLEEP JUST AFTER A WRITE EDGE, CLK PARKED HIGH
    // sleep rises 60 ns after the write edge and acts at the falling edge, after the write
    write_word(4'd3, 16'hC33C);
    sleep = 1'b1;
    #1 check_asleep(1'b0, "sleep rose with clk high");
    #(HIGH - HOLD);
    check_asleep(1'b1, "falling edge in sleep");
    #(PERIOD - HIGH);
    // clk rises in sleep and parks high with ce and we high towards word 4
    ce = 1'b1;
    we = 1'b1;
    a = 4'd4;
    d = ~expected[4'd4];
    clk = 1'b1;
    follow_hold(ASLEEP, "sleep with clk parked high");
    #(ASLEEP + 10.0);
    sleep = 1'b0;
    #1 check_asleep(1'b1, "sleep fell with clk high");
    #(PERIOD - 1.0);
    clk = 1'b0;
    #1 check_asleep(1'b0, "falling edge after sleep fell");
    #(macro.value[macro.WAKE] - 1.0 - PERIOD + HOLD);
    read_every_word();

    // EXPOSED FIGURES
    if (!(standby_current > 0.0) || !(write_time > 0.0) || write_time >= HIGH) begin
      errors++;
      $display("ERROR: standby current %g A or write time %g ns out of range", standby_current, write_time);
    end
    if (windows_checked < 3) begin
      errors++;
      $display("ERROR: only %0d reads with a window of unknown q", windows_checked);
    end

    ce = 1'b0;
    #(PERIOD);
    if (errors != 0) $fatal(1, "botkeep_tb: %0d errors in %0d bits checked", errors, bits_checked);
    $display("botkeep_tb: PASS, %0d bits checked over %0d samples, %0d read windows", bits_checked, samples,
             windows_checked);
    $finish;
  end
endmodule
