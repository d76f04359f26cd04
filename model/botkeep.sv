// Real-number model of the Botkeep 16 x 16 SRAM macro, timed from block parameters of one corner.
`timescale 1ns / 1ps

module botkeep (
  input  logic        clk,
  input  logic        ce,
  input  logic        we,
  input  logic        sleep,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q,
  input  real         vdd,              // V
  output real         standby_current,  // A, whole macro in sleep
  output real         write_time,       // ns, clock edge to the storage nodes crossing
  output logic        asleep            // sleep as latched while clk is low
);

  // PARAMETERS
  localparam int SUPPLY                   = 0;
  localparam int CLOCK_TO_READ_CLOCK      = 1;
  localparam int CLOCK_TO_READ_CLOCK_BAR  = 2;
  localparam int READ_WORDLINE            = 3;
  localparam int READ_WORDLINE_LEVEL      = 4;
  localparam int READ_BITLINE_CAPACITANCE = 5;
  localparam int SENSE_TRIP               = 6;
  localparam int SENSE_ZERO               = 7;
  localparam int SET_ONE                  = 8;
  localparam int CLOCK_TO_WRITE_CLOCK_BAR = 9;
  localparam int WRITE_WORDLINE           = 10;
  localparam int CELL_WRITE               = 11;
  localparam int LEAKAGE_PER_BIT          = 12;
  localparam int WAKE                     = 13;
  localparam int COUNT                    = 14;
  localparam int TABLE_SIZE = 128;
  localparam int WORDS = 16;
  localparam int BITS = 16;

  // TABLES
  localparam int BITLINE_CURRENT = 0;  // read_current: rbl in V, nA with rwl at v_read_wordline_v
  localparam int GATE_CURRENT = 1;     // read_gate: rwl in V, nA with rbl at vdd
  localparam int WORDLINE = 2;         // read_wordline: ns from rwl at 50%, rwl in V
  localparam int TABLES = 3;

  // Icarus compares strings in a case statement as vectors of unequal width, so if chains are used.
  function automatic int parameter_index(input string name);
    if (name == "vdd_v") return SUPPLY;
    if (name == "t_clock_to_read_clock_ns") return CLOCK_TO_READ_CLOCK;
    if (name == "t_clock_to_read_clock_bar_ns") return CLOCK_TO_READ_CLOCK_BAR;
    if (name == "t_read_wordline_ns") return READ_WORDLINE;
    if (name == "v_read_wordline_v") return READ_WORDLINE_LEVEL;
    if (name == "c_read_bitline_ff") return READ_BITLINE_CAPACITANCE;
    if (name == "v_sense_trip_v") return SENSE_TRIP;
    if (name == "t_sense_zero_ns") return SENSE_ZERO;
    if (name == "t_set_one_ns") return SET_ONE;
    if (name == "t_clock_to_write_clock_bar_ns") return CLOCK_TO_WRITE_CLOCK_BAR;
    if (name == "t_write_wordline_ns") return WRITE_WORDLINE;
    if (name == "t_cell_write_ns") return CELL_WRITE;
    if (name == "leakage_pa_per_bit") return LEAKAGE_PER_BIT;
    if (name == "t_wake_ns") return WAKE;
    return -1;
  endfunction

  function automatic string parameter_name(input int index);
    if (index == SUPPLY) return "vdd_v";
    if (index == CLOCK_TO_READ_CLOCK) return "t_clock_to_read_clock_ns";
    if (index == CLOCK_TO_READ_CLOCK_BAR) return "t_clock_to_read_clock_bar_ns";
    if (index == READ_WORDLINE) return "t_read_wordline_ns";
    if (index == READ_WORDLINE_LEVEL) return "v_read_wordline_v";
    if (index == READ_BITLINE_CAPACITANCE) return "c_read_bitline_ff";
    if (index == SENSE_TRIP) return "v_sense_trip_v";
    if (index == SENSE_ZERO) return "t_sense_zero_ns";
    if (index == SET_ONE) return "t_set_one_ns";
    if (index == CLOCK_TO_WRITE_CLOCK_BAR) return "t_clock_to_write_clock_bar_ns";
    if (index == WRITE_WORDLINE) return "t_write_wordline_ns";
    if (index == CELL_WRITE) return "t_cell_write_ns";
    if (index == LEAKAGE_PER_BIT) return "leakage_pa_per_bit";
    if (index == WAKE) return "t_wake_ns";
    return "";
  endfunction

  function automatic int table_index(input string name);
    if (name == "read_current") return BITLINE_CURRENT;
    if (name == "read_gate") return GATE_CURRENT;
    if (name == "read_wordline") return WORDLINE;
    return -1;
  endfunction

  real value [0:COUNT-1];
  bit  found [0:COUNT-1];
  real table_x [0:TABLES-1][0:TABLE_SIZE-1];
  real table_y [0:TABLES-1][0:TABLE_SIZE-1];
  int  table_points [0:TABLES-1];

  // A token is a number only when all of it reads as one.
  task automatic parse_number(input string text, output bit ok, output real result);
    string rest;
    rest = "";
    result = 0.0;
    ok = $sscanf(text, "%f%s", result, rest) == 1;
  endtask

  task automatic read_parameters(input string path);
    int file, count, line_number, index, points;
    string line, name, equals, first, second, extra;
    real first_value, second_value;
    bit first_ok, second_ok;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "botkeep: cannot open parameter file %s", path);
    line_number = 0;
    for (int k = 0; k < TABLES; k++) table_points[k] = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      name = "";
      equals = "";
      first = "";
      second = "";
      extra = "";
      count = $sscanf(line, "%s %s %s %s %s", name, equals, first, second, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      parse_number(first, first_ok, first_value);
      parse_number(second, second_ok, second_value);
      if (equals != "=" || count < 3 || count > 4 || !first_ok)
        $fatal(1, "botkeep: %s:%0d: unparsed line: %s", path, line_number, line);
      index = table_index(name);
      if (index >= 0) begin
        points = table_points[index];
        if (count != 4 || !second_ok)
          $fatal(1, "botkeep: %s:%0d: unparsed line, %s needs two numbers: %s", path, line_number, name, line);
        if (points == TABLE_SIZE)
          $fatal(1, "botkeep: %s:%0d: more than %0d %s points", path, line_number, TABLE_SIZE, name);
        if (index != WORDLINE && second_value <= 0.0)
          $fatal(1, "botkeep: %s:%0d: %s current %g nA is not positive", path, line_number, name, second_value);
        if (points > 0 && first_value <= table_x[index][points - 1])
          $fatal(1, "botkeep: %s:%0d: %s points do not rise", path, line_number, name);
        table_x[index][points] = first_value;
        table_y[index][points] = second_value;
        table_points[index] = points + 1;
      end else begin
        index = parameter_index(name);
        if (index < 0) $fatal(1, "botkeep: %s:%0d: unknown parameter %s", path, line_number, name);
        if (count != 3) $fatal(1, "botkeep: %s:%0d: unparsed line: %s", path, line_number, line);
        if (found[index]) $fatal(1, "botkeep: %s:%0d: %s given twice", path, line_number, name);
        if (first_value <= 0.0) $fatal(1, "botkeep: %s:%0d: %s = %g is not positive", path, line_number, name, first_value);
        value[index] = first_value;
        found[index] = 1'b1;
      end
    end
    $fclose(file);
    for (int k = 0; k < COUNT; k++)
      if (!found[k]) $fatal(1, "botkeep: %s: parameter %s is missing", path, parameter_name(k));
    for (int k = 0; k < TABLES; k++)
      if (table_points[k] < 2) $fatal(1, "botkeep: %s: table %0d has fewer than two points", path, k);
    if (value[SENSE_TRIP] >= value[SUPPLY]) $fatal(1, "botkeep: %s: sense trip at or above vdd", path);
    if (table_x[BITLINE_CURRENT][0] > value[SENSE_TRIP]
        || table_x[BITLINE_CURRENT][table_points[BITLINE_CURRENT] - 1] < value[SUPPLY])
      $fatal(1, "botkeep: %s: read_current does not span the sense trip to vdd", path);
    if (table_x[GATE_CURRENT][table_points[GATE_CURRENT] - 1] < value[READ_WORDLINE_LEVEL])
      $fatal(1, "botkeep: %s: read_gate does not reach v_read_wordline_v", path);
  endtask

  // Linear between points, held at the ends.
  function automatic real lookup(input int index, input real x);
    int last;
    last = table_points[index] - 1;
    if (x <= table_x[index][0]) return table_y[index][0];
    for (int k = 1; k <= last; k++)
      if (x <= table_x[index][k])
        return table_y[index][k - 1] + (table_y[index][k] - table_y[index][k - 1])
               * (x - table_x[index][k - 1]) / (table_x[index][k] - table_x[index][k - 1]);
    return table_y[index][last];
  endfunction

  // READ BITLINE
  // With rwl at its full level, C_rbl dV/dt = -I_read(V) takes
  //   t_full = C_rbl * integral of dV / I_read(V) from the sense trip to vdd
  // (trapezoids on 1/I; fF V / nA is us, hence the 1e3 to ns). While rwl rises the stack carries
  // the fraction s = I_gate(rwl) / I_gate(v_read_wordline_v) of that current, so rbl reaches the
  // trip when the integral of s dt from the start of the rwl edge equals t_full.
  function automatic real full_wordline_time();
    real integral, low, high;
    integral = 0.0;
    for (int k = 1; k < table_points[BITLINE_CURRENT]; k++) begin
      low = table_x[BITLINE_CURRENT][k - 1];
      high = table_x[BITLINE_CURRENT][k];
      if (low < value[SENSE_TRIP]) low = value[SENSE_TRIP];
      if (high > value[SUPPLY]) high = value[SUPPLY];
      if (high > low)
        integral += (high - low) * 0.5 * (1.0 / lookup(BITLINE_CURRENT, low) + 1.0 / lookup(BITLINE_CURRENT, high));
    end
    return value[READ_BITLINE_CAPACITANCE] * integral * 1.0e3;
  endfunction

  function automatic real wordline_share(input real level);
    return lookup(GATE_CURRENT, level) / lookup(GATE_CURRENT, value[READ_WORDLINE_LEVEL]);
  endfunction

  // ns from rwl at 50% to rbl at the sense trip
  function automatic real bitline_time(input real full_time);
    real accumulated, start, stop, share, step;
    int last;
    last = table_points[WORDLINE] - 1;
    accumulated = 0.0;
    for (int k = 1; k <= last; k++) begin
      start = table_x[WORDLINE][k - 1];
      stop = table_x[WORDLINE][k];
      share = 0.5 * (wordline_share(table_y[WORDLINE][k - 1]) + wordline_share(table_y[WORDLINE][k]));
      step = share * (stop - start);
      if (share > 0.0 && accumulated + step >= full_time)
        return start + (full_time - accumulated) / share;
      accumulated += step;
    end
    share = wordline_share(table_y[WORDLINE][last]);
    if (share <= 0.0) $fatal(1, "botkeep: rwl never turns the read stack on");
    return table_x[WORDLINE][last] + (full_time - accumulated) / share;
  endfunction

  // ACCESS TIMES
  real full_delay;      // ns, rbl from vdd to the sense trip with rwl at its full level
  real bitline_delay;   // ns, rwl at 50% to rbl at the sense trip
  real zero_delay;      // ns, clock edge to q falling for a bit that discharges rbl
  real one_delay;       // ns, clock edge to q rising through the set-one gate

  string parameter_file;
  initial begin
    if (!$value$plusargs("botkeep_params=%s", parameter_file))
      $fatal(1, "botkeep: no +botkeep_params=FILE");
    read_parameters(parameter_file);
    full_delay = full_wordline_time();
    bitline_delay = bitline_time(full_delay);
    zero_delay = value[CLOCK_TO_READ_CLOCK_BAR] + value[READ_WORDLINE] + bitline_delay + value[SENSE_ZERO];
    one_delay = value[CLOCK_TO_READ_CLOCK] + value[SET_ONE];
    write_time = value[CLOCK_TO_WRITE_CLOCK_BAR] + value[WRITE_WORDLINE] + value[CELL_WRITE];
    standby_current = value[LEAKAGE_PER_BIT] * WORDS * BITS * 1.0e-12;
    $display("botkeep: read access %0.3f ns for a zero, %0.3f ns for a one; write %0.3f ns; rbl %0.3f ns",
             zero_delay, one_delay, write_time, bitline_delay);
  end

  function automatic real access_time();
    return (zero_delay > one_delay) ? zero_delay : one_delay;
  endfunction

  // SLEEP
  // sleep is latched while clk is low, as the transistors latch it, so with clk parked low it acts
  // at once and with clk high at the next falling edge. Power-up counts as leaving sleep.
  real wake_start;   // ns, when the latched sleep last fell

  task automatic latch_sleep();
    if (clk === 1'b0 && asleep !== sleep) begin
      if (sleep === 1'b0) wake_start = $realtime;
      asleep = sleep;
    end
  endtask

  initial begin
    asleep = 1'bx;
    wake_start = 0.0;
    q = 'x;
    #0 latch_sleep();
  end

  always @(clk or sleep) latch_sleep();

  // ARRAY
  logic [BITS-1:0] memory [0:WORDS-1];
  initial for (int k = 0; k < WORDS; k++) memory[k] = 'x;

  // ACCESS
  // ce, we, a and d are latched at the rising edge. In sleep the edge is ignored, and a cycle with
  // ce low is idle at any count and any clock rate.
  bit valid, early;
  always @(posedge clk) begin
    if (asleep !== 1'b1 && ce !== 1'b0) begin
      valid = (ce === 1'b1) && !$isunknown(we) && !$isunknown(a);
      early = 1'b0;
      if (asleep !== 1'b0) begin
        $error("botkeep: access at %0.1f ns with sleep unknown", $realtime);
        early = 1'b1;
      end else if ($realtime - wake_start < value[WAKE] - 1.0e-3) begin
        $error("botkeep: access at %0.1f ns, %0.1f ns after sleep fell, within the %0.0f ns wake-up",
               $realtime, $realtime - wake_start, value[WAKE]);
        early = 1'b1;
      end
      if (vdd < value[SUPPLY] * 0.999 || vdd > value[SUPPLY] * 1.001) begin
        $error("botkeep: access at %0.1f ns with vdd %0.3f V; the timing holds at %0.3f V",
               $realtime, vdd, value[SUPPLY]);
        valid = 1'b0;
      end

      // With vact short of its level the latches and the decoder on it may take any state, so an
      // early access can change the addressed word on a read too.
      if (early || !valid) begin
        if (early || we !== 1'b0) begin
          if ($isunknown(a)) for (int k = 0; k < WORDS; k++) memory[k] <= #(write_time) 'x;
          else memory[a] <= #(write_time) 'x;
        end
        if (early || we !== 1'b1) q <= #(access_time()) 'x;
      end else if (we) begin
        memory[a] <= #(write_time) d;
      end else begin
        // On a read the set-one gate pulls q up from rclk until the sense node rises, so a bit
        // that reads zero with q low can pulse high before it falls; q is unknown meanwhile.
        for (int bit_index = 0; bit_index < BITS; bit_index++)
          case (memory[a][bit_index])
            1'b1:    q[bit_index] <= #(one_delay) 1'b1;
            1'b0: begin
              if (q[bit_index] !== 1'b1) q[bit_index] <= #(value[CLOCK_TO_READ_CLOCK]) 1'bx;
              q[bit_index] <= #(zero_delay) 1'b0;
            end
            default: q[bit_index] <= #(access_time()) 1'bx;
          endcase
      end
    end
  end

endmodule
