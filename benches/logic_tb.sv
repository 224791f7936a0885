// ----------------------------------------------------------------------------
// logic_tb.sv    self-checking bench of the calibration logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  // ------------------------------------------------------------------------
  // Bench constants
  // ------------------------------------------------------------------------

  localparam real Pi          = 3.14159265358979;
  localparam real Carrier     = 13.56e6;     // Hz
  localparam real ClockPeriod = 295.0;       // ns
  localparam real Lsb         = 1.5e-3;      // V
  localparam real ValidLimit  = 25000.0;     // ns
  localparam real HoldSpan    = 40000.0;     // ns
  localparam real RunLimit    = 4e6;         // ns

  // The clock edges fall midway between the model's 0.5 ns steps, so comp
  // is never sampled in the same time step as the model writes data.
  localparam real ClockStart  = 200.25;      // ns

  // coil modulation for the hold case
  localparam real CoilHigh    = 2.0;         // V peak
  localparam real CoilLow     = 0.4;         // V peak
  localparam real CoilHalf    = 5000.0;      // ns

  // drop points, counted in clock edges after an event
  localparam int AfterEnable = 0;
  localparam int AfterRise   = 1;
  localparam int AfterFall   = 2;
  localparam int AfterValid  = 3;

  // ------------------------------------------------------------------------
  // Model
  // ------------------------------------------------------------------------

  real  coil = 0.0, vdd = 0.0, vref = 0.0, ibias = 0.0;
  logic clk = 1'b0, en = 1'b0;
  logic data, settle, clamp, hold, inject, valid;
  logic [4:0] trim;

  ravask_model dut (
    .coil (coil), .vdd (vdd), .vref (vref), .ibias (ibias), .clk (clk), .en (en),
    .data (data), .settle (settle), .clamp (clamp), .hold (hold), .inject (inject),
    .valid (valid), .trim (trim)
  );

  initial begin
    #(ClockStart);
    forever begin
      clk = 1'b1;
      #(ClockPeriod / 2.0);
      clk = 1'b0;
      #(ClockPeriod / 2.0);
    end
  end

  // ------------------------------------------------------------------------
  // Failure counts
  // ------------------------------------------------------------------------

  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string label, input string what);
    failures++;
    $display("FAIL %s: %s, at %.3f us", label, what, $realtime / 1000.0);
  endtask

  // ------------------------------------------------------------------------
  // Threshold tables
  // ------------------------------------------------------------------------

  real thresholds [0:31];
  real step;                                 // V, inject step at the gate

  task automatic uniform_table(input int lowest, input real offset);
    for (int k = 0; k < 32; k++) thresholds[k] = -step + (k - lowest + offset) * Lsb;
  endtask

  task automatic flat_table(input real margin);
    for (int k = 0; k < 32; k++) thresholds[k] = -step + margin + k * 1e-3;
  endtask

  // step from code k to k + 1 of the unequal tables
  function automatic real shape_step(input int shape, input int k);
    case (shape)
      0:       return Lsb * (0.3 + 1.4 * k / 30.0);
      1:       return Lsb * (1.7 - 1.4 * k / 30.0);
      default: return k == 15 ? 4.0 * Lsb : (k == 7 ? 0.15 * Lsb : Lsb);
    endcase
  endfunction

  // -step falls midway between codes lowest - 1 and lowest
  task automatic shaped_table(input int shape, input int lowest);
    real level, shift;
    level = 0.0;
    for (int k = 0; k < 32; k++) begin
      thresholds[k] = level;
      level = level + shape_step(shape, k);
    end
    shift = -step - (thresholds[lowest - 1] + thresholds[lowest]) / 2.0;
    for (int k = 0; k < 32; k++) thresholds[k] = thresholds[k] + shift;
  endtask

  // A table whose top edge sits at or above zero would keep the comparator
  // low at rest, which is a bench error and not a logic fault.
  task automatic apply_table;
    for (int k = 0; k < 32; k++) begin
      if (k > 0 && thresholds[k] < thresholds[k - 1])
        $fatal(1, "logic_tb: threshold table falls at code %0d", k);
      if (thresholds[k] + dut.hysteresis[k] >= 0.0)
        $fatal(1, "logic_tb: code %0d would hold the comparator low at rest", k);
      dut.threshold_falling[k] = thresholds[k];
    end
  endtask

  // lowest code that trips, saturating at 31
  function automatic int expected_code;
    for (int k = 0; k < 32; k++)
      if (thresholds[k] > -step) return k;
    return 31;
  endfunction

  // ------------------------------------------------------------------------
  // Unknown outputs from en rising to the end of a search
  // ------------------------------------------------------------------------

  bit   watching = 1'b0;
  logic [5:0] unknown_seen = '0;

  function automatic string output_name(input int index);
    case (index)
      0:       return "settle";
      1:       return "clamp";
      2:       return "hold";
      3:       return "inject";
      4:       return "valid";
      default: return "trim";
    endcase
  endfunction

  task automatic check_known;
    logic [5:0] unknown;
    unknown = {$isunknown(trim), $isunknown(valid), $isunknown(inject),
               $isunknown(hold), $isunknown(clamp), $isunknown(settle)};
    for (int index = 0; index < 6; index++) begin
      if (unknown[index] && !unknown_seen[index]) begin
        unknown_seen[index] = 1'b1;
        unknown_outputs++;
        $display("FAIL reset: %s unknown with en high, at %.3f us",
                 output_name(index), $realtime / 1000.0);
      end
    end
  endtask

  // values the edge samples, then those it leaves
  always @(posedge clk) begin
    if (watching) begin
      check_known();
      #1;
      check_known();
    end
  end

  // ------------------------------------------------------------------------
  // Enable, reset values and the end of a search
  // ------------------------------------------------------------------------

  realtime rise_time, valid_time;

  always @(posedge valid) valid_time = $realtime;

  task automatic raise_en;
    @(negedge clk);
    en = 1'b1;
    rise_time = $realtime;
    watching = 1'b1;
  endtask

  task automatic check_reset(input string label, input string when);
    if (settle !== 1'b1 || clamp !== 1'b1 || hold !== 1'b1 || inject !== 1'b0
        || valid !== 1'b0 || trim !== 5'b10000)
      fail(label, $sformatf("%s settle %b clamp %b hold %b inject %b valid %b trim %b, not the reset values",
                            when, settle, clamp, hold, inject, valid, trim));
  endtask

  task automatic drop_en(input string label);
    en = 1'b0;
    watching = 1'b0;
    #1;
    check_reset(label, "just after en fell");
    repeat (3) begin
      @(posedge clk);
      #1;
      check_reset(label, "with en low");
    end
  endtask

  task automatic await_valid(input string label, input int expected);
    while (valid !== 1'b1 && $realtime < rise_time + ValidLimit)
      @(posedge clk or posedge valid);
    #1;
    watching = 1'b0;

    if (valid !== 1'b1) begin
      fail(label, "valid still low 25 us after en rose");
      return;
    end
    if (valid_time < rise_time)
      fail(label, "valid high since before en rose");
    else if (valid_time - rise_time > ValidLimit)
      fail(label, $sformatf("valid rose %.3f us after en", (valid_time - rise_time) / 1000.0));
    if (trim !== 5'(expected))
      fail(label, $sformatf("code %0d found, code %0d expected", trim, expected));
    if (hold !== 1'b0 || settle !== 1'b0 || inject !== 1'b0)
      fail(label, $sformatf("done with hold %b settle %b inject %b", hold, settle, inject));
  endtask

  // ------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------

  task automatic search_case(input string label);
    int expected;
    apply_table();
    expected = expected_code();
    raise_en();
    await_valid(label, expected);
    drop_en(label);
  endtask

  // Waits, with en high, for the given count of clock edges after the event
  // and then for the falling clock edge, so en falls mid-cycle.
  task automatic reach(input string label, input int event_kind, input int number,
                       input int edges, output bit reached);
    int   rises, falls, since;
    logic inject_before;
    rises = 0;
    falls = 0;
    since = event_kind == AfterEnable ? 0 : -1;
    inject_before = inject;
    reached = 1'b0;

    while (!reached && $realtime < rise_time + ValidLimit) begin
      @(posedge clk);
      #1;
      if (since >= 0) since++;
      if (inject === 1'b1 && inject_before === 1'b0) begin
        rises++;
        if (event_kind == AfterRise && rises == number) since = 0;
      end
      if (inject === 1'b0 && inject_before === 1'b1) begin
        falls++;
        if (event_kind == AfterFall && falls == number) since = 0;
      end
      if (event_kind == AfterValid && valid === 1'b1 && since < 0) since = 0;
      inject_before = inject;
      reached = since == edges;
    end

    if (reached) @(negedge clk);
    else fail(label, "drop point never reached");
  endtask

  task automatic restart_case(input string label, input int first, input int second,
                              input int event_kind, input int number, input int edges);
    bit reached;
    uniform_table(first, 0.5);
    apply_table();
    raise_en();
    reach(label, event_kind, number, edges, reached);
    drop_en(label);

    uniform_table(second, 0.5);
    search_case({label, ", restarted"});
  endtask

  // trim hold while data toggles
  bit  coil_on = 1'b0, holding = 1'b0;
  int  data_edges, trim_moves;
  real coil_start;

  initial begin
    forever begin
      wait (coil_on);
      coil_start = $realtime;
      while (coil_on) begin
        #0.5;
        coil = ((($realtime - coil_start) / CoilHalf) % 2.0 < 1.0 ? CoilHigh : CoilLow)
             * $sin(2.0 * Pi * Carrier * $realtime * 1e-9);
      end
      coil = 0.0;
    end
  end

  always @(data) if (holding) data_edges++;
  always @(trim) if (holding) trim_moves++;

  task automatic hold_case;
    string label;
    int    expected, held_code;
    label = "trim hold with data toggling";
    uniform_table(13, 0.5);
    apply_table();
    expected = expected_code();
    raise_en();
    await_valid(label, expected);

    if (valid === 1'b1) begin
      held_code  = trim;
      data_edges = 0;
      trim_moves = 0;
      holding    = 1'b1;
      coil_on    = 1'b1;
      #(HoldSpan);
      holding    = 1'b0;
      coil_on    = 1'b0;
      if (valid !== 1'b1) fail(label, "valid fell with en high");
      if (trim_moves != 0 || trim !== 5'(held_code))
        fail(label, $sformatf("trim moved %0d times from code %0d with valid high, ends at %b",
                              trim_moves, held_code, trim));
      if (data_edges < 4)
        fail(label, $sformatf("data toggled only %0d times in %.0f us, the hold was not exercised",
                              data_edges, HoldSpan / 1000.0));
    end
    drop_en(label);
  endtask

  // ------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------

  initial begin
    #(RunLimit);
    $fatal(1, "logic_tb: run not over after %.0f us", RunLimit / 1000.0);
  end

  int cases = 0;

  initial begin
    #1;
    vdd   = dut.vdd_nominal;
    vref  = dut.vref_nominal;
    ibias = dut.ibias_nominal;
    step  = dut.inject_step * vref / dut.vref_nominal;

    // power-up, flops unknown until the clock runs with en low
    #1000;
    check_reset("power-up", "before en rose");

    // code boundaries, half an LSB either side
    for (int lowest = 0; lowest < 32; lowest++) begin
      uniform_table(lowest, 0.5);
      search_case($sformatf("uniform table, code %0d trips by half an LSB", lowest));
      cases++;
      uniform_table(lowest, -0.5);
      search_case($sformatf("uniform table, code %0d holds by half an LSB", lowest));
      cases++;
    end

    // every code trips, none trips
    flat_table(5e-3);
    search_case("every code trips");
    flat_table(-40e-3);
    search_case("no code trips");
    cases += 2;

    // unequal steps
    shaped_table(0, 4);
    search_case("growing steps, lowest tripping code 4");
    shaped_table(0, 27);
    search_case("growing steps, lowest tripping code 27");
    shaped_table(1, 9);
    search_case("shrinking steps, lowest tripping code 9");
    shaped_table(1, 30);
    search_case("shrinking steps, lowest tripping code 30");
    shaped_table(2, 16);
    search_case("major-carry jump, lowest tripping code 16");
    shaped_table(2, 8);
    search_case("narrow step, lowest tripping code 8");
    cases += 6;

    // en dropped in every state
    restart_case("en dropped in settle", 21, 10, AfterEnable, 0, 8);
    cases++;
    for (int trial = 1; trial <= 5; trial++) begin
      restart_case($sformatf("en dropped in trial %0d with inject high", trial),
                   21, 10, AfterRise, trial, 2);
      restart_case($sformatf("en dropped in trial %0d after its sample", trial),
                   10, 21, AfterFall, trial, 0);
      cases += 2;
    end
    restart_case("en dropped in finish", 21, 10, AfterFall, 5, 1);
    restart_case("en dropped in wait", 10, 21, AfterFall, 5, 5);
    restart_case("en dropped in done", 21, 10, AfterValid, 0, 4);
    restart_case("en dropped in the code 0 trial with inject high", 0, 1, AfterRise, 6, 2);
    restart_case("en dropped in the code 0 trial after its sample", 1, 0, AfterFall, 6, 0);
    restart_case("en dropped in wait after the code 0 trial", 0, 1, AfterFall, 6, 4);
    cases += 6;

    // trim held while data toggles
    hold_case();
    cases++;

    $display("logic_tb: %0d cases", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
