// ----------------------------------------------------------------------------
// model_tb.sv    ravask model on a coil frame through the bench tank
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  // ------------------------------------------------------------------------
  // Bench settings, from plusargs
  // ------------------------------------------------------------------------

  localparam real Pi          = 3.14159265358979;
  localparam real Carrier     = 13.56e6;     // Hz
  localparam real SourceR     = 341.0;       // Ohm
  localparam real TankL       = 1e-6;        // H
  localparam real TankC       = 137.8e-12;   // F
  localparam real DividerR    = 50e3;        // Ohm, the divider string
  localparam real TankStep    = 0.5;         // ns
  localparam real ClockPeriod = 295.0;       // ns
  localparam real EnableAt    = 1000.5;      // ns

  string frame_path, data_path;
  real   stop_us, supply, reference, bias, ripple, ripple_frequency;

  real frame_time [$];
  real frame_amplitude [$];

  // ------------------------------------------------------------------------
  // Stimulus and model
  // ------------------------------------------------------------------------

  real  coil, vdd, vref, ibias;
  logic clk, en;
  logic data, settle, clamp, hold, inject, valid;
  logic [4:0] trim;

  ravask_model dut (
    .coil (coil), .vdd (vdd), .vref (vref), .ibias (ibias), .clk (clk), .en (en),
    .data (data), .settle (settle), .clamp (clamp), .hold (hold), .inject (inject),
    .valid (valid), .trim (trim)
  );

  task automatic read_frame;
    int    handle, found;
    string line;
    real   time_point, amplitude;

    handle = $fopen(frame_path, "r");
    if (handle == 0) $fatal(1, "model_tb: cannot open %s", frame_path);
    while ($fgets(line, handle)) begin
      if (line.substr(0, 1) == "+ " && line.substr(0, 2) != "+ )") begin
        found = $sscanf(line, "+ %f %f", time_point, amplitude);
        if (found != 2) $fatal(1, "model_tb: unreadable point '%s' in %s", line, frame_path);
        if (frame_time.size() > 0 && time_point < frame_time[$])
          $fatal(1, "model_tb: time goes backwards at %g in %s", time_point, frame_path);
        frame_time.push_back(time_point);
        frame_amplitude.push_back(amplitude);
      end
    end
    $fclose(handle);
    if (frame_time.size() < 2) $fatal(1, "model_tb: no amplitude points in %s", frame_path);
  endtask

  // piecewise-linear amplitude, held after the last point
  int cursor = 0;
  function automatic real amplitude_at(input real seconds);
    while (cursor < frame_time.size() - 1 && frame_time[cursor + 1] <= seconds) cursor++;
    if (cursor >= frame_time.size() - 1) return frame_amplitude[$];
    return frame_amplitude[cursor] + (frame_amplitude[cursor + 1] - frame_amplitude[cursor])
         * (seconds - frame_time[cursor]) / (frame_time[cursor + 1] - frame_time[cursor]);
  endfunction

  // tank state: coil voltage and inductor current
  real tank_v = 0.0, tank_i = 0.0;

  function automatic real source_at(input real seconds);
    return amplitude_at(seconds) * $sin(2.0 * Pi * Carrier * seconds);
  endfunction

  task automatic tank_step(input real seconds, input real h);
    real k1v, k1i, k2v, k2i, k3v, k3i, k4v, k4i, s0, s1, s2;
    s0 = source_at(seconds);
    s1 = source_at(seconds + h / 2.0);
    s2 = source_at(seconds + h);
    k1v = ((s0 - tank_v) / SourceR - tank_i - tank_v / DividerR) / TankC;
    k1i = tank_v / TankL;
    k2v = ((s1 - (tank_v + h / 2.0 * k1v)) / SourceR - (tank_i + h / 2.0 * k1i) - (tank_v + h / 2.0 * k1v) / DividerR) / TankC;
    k2i = (tank_v + h / 2.0 * k1v) / TankL;
    k3v = ((s1 - (tank_v + h / 2.0 * k2v)) / SourceR - (tank_i + h / 2.0 * k2i) - (tank_v + h / 2.0 * k2v) / DividerR) / TankC;
    k3i = (tank_v + h / 2.0 * k2v) / TankL;
    k4v = ((s2 - (tank_v + h * k3v)) / SourceR - (tank_i + h * k3i) - (tank_v + h * k3v) / DividerR) / TankC;
    k4i = (tank_v + h * k3v) / TankL;
    tank_v = tank_v + h / 6.0 * (k1v + 2.0 * k2v + 2.0 * k3v + k4v);
    tank_i = tank_i + h / 6.0 * (k1i + 2.0 * k2i + 2.0 * k3i + k4i);
  endtask

  // ------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------

  int      data_file;
  logic    last_data;
  realtime valid_time = -1.0;

  always @(posedge valid) valid_time = $realtime;

  initial begin
    if (!$value$plusargs("frame=%s", frame_path)) $fatal(1, "model_tb: no +frame=FILE");
    if (!$value$plusargs("data=%s", data_path)) $fatal(1, "model_tb: no +data=FILE");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "model_tb: no +stop_us=");
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "model_tb: no +vdd=");
    if (!$value$plusargs("vref=%f", reference)) reference = 1.2;
    if (!$value$plusargs("ibias=%f", bias)) bias = 2e-6;
    if (!$value$plusargs("ripple=%f", ripple)) ripple = 0.0;
    if (!$value$plusargs("ripple_frequency=%f", ripple_frequency)) ripple_frequency = 1e6;
    read_frame();

    vdd   = supply;
    vref  = reference;
    ibias = bias;
    coil  = 0.0;
    clk   = 1'b0;
    en    = 1'b0;

    data_file = $fopen(data_path, "w");
    if (data_file == 0) $fatal(1, "model_tb: cannot write %s", data_path);
    $fdisplay(data_file, " time v(data)");
    $fdisplay(data_file, "%.6e %.4f", 0.0, 0.0);
    last_data = 1'b0;
  end

  // clock and enable as in the transistor benches
  initial begin
    #200.0;
    forever begin
      clk = 1'b1;
      #(ClockPeriod / 2.0);
      clk = 1'b0;
      #(ClockPeriod / 2.0);
    end
  end

  initial begin
    #(EnableAt);
    en = 1'b1;
  end

  // coil and supply
  initial begin
    #0.01;
    forever begin
      tank_step($realtime * 1e-9, TankStep * 1e-9);
      #(TankStep);
      coil = tank_v;
      vdd  = supply + ripple / 2.0 * $sin(2.0 * Pi * ripple_frequency * $realtime * 1e-9);
    end
  end

  // data edges, written as steps of 1 ps
  always @(data) begin
    if (data !== last_data && (data === 1'b0 || data === 1'b1)) begin
      $fdisplay(data_file, "%.6e %.4f", $realtime * 1e-9, last_data ? supply : 0.0);
      $fdisplay(data_file, "%.6e %.4f", $realtime * 1e-9 + 1e-12, data ? supply : 0.0);
      last_data = data;
    end
  end

  // optional trace of the model's nodes every 2 ns
  string trace_path;
  int    trace_file;
  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model_tb: cannot write %s", trace_path);
      $fdisplay(trace_file, " time coil env inp inpf vm inm data");
      forever begin
        #2.0;
        $fdisplay(trace_file, "%.6e %.5f %.5f %.5f %.5f %.5f %.5f %0d", $realtime * 1e-9, coil, dut.env, dut.inp, dut.inpf,
                  dut.vm, dut.inm, data);
      end
    end
  end

  initial begin
    #1;
    #(stop_us * 1000.0 - 1.0);
    $fdisplay(data_file, "%.6e %.4f", $realtime * 1e-9, last_data ? supply : 0.0);
    $fclose(data_file);
    $display("valid_at_ns = %.1f", valid_time);
    $display("trim_code = %0d", trim);
    $finish;
  end

endmodule
