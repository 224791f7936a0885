// ----------------------------------------------------------------------------
// ravask_model.sv    real-number model of the ravask receiver
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ravask_model #(
  parameter real TimeStep = 0.5              // ns
) (
  input  real        coil,                   // instantaneous coil voltage (V)
  input  real        vdd,                    // supply (V)
  input  real        vref,                   // bench reference (V)
  input  real        ibias,                  // bench bias current (A)
  input  logic       clk,
  input  logic       en,
  output logic       data,
  output logic       settle,
  output logic       clamp,
  output logic       hold,
  output logic       inject,
  output logic       valid,
  output logic [4:0] trim
);

  // ------------------------------------------------------------------------
  // Parameters, read at time zero from the file named by +params=
  // ------------------------------------------------------------------------

  real vdd_nominal, vref_nominal, ibias_nominal;
  real divider_ratio;
  real follower_offset, follower_body, follower_gain, sink_current, env_capacitance, ladder_resistance;
  real lowpass_slow_tau, lowpass_fast_tau, highpass_gain, highpass_tau, floor_ratio, floor_slew;
  real vm_nominal, vm_supply, vm_tau;
  real threshold_falling [0:31];
  real hysteresis        [0:31];
  real threshold_supply, fall_delay, rise_delay, reference_tau, inject_step;

  localparam int ScalarCount = 24;

  task automatic read_parameters;
    string path, name, line;
    int    handle, code;
    int    index;
    bit    seen [0:ScalarCount-1];
    real   value;
    bit    seen_falling [0:31];
    bit    seen_hysteresis [0:31];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "ravask_model: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "ravask_model: cannot open %s", path);

    foreach (seen[k]) seen[k] = 0;
    foreach (seen_falling[k]) begin
      seen_falling[k] = 0;
      seen_hysteresis[k] = 0;
    end

    // name and value a line, # starts a comment
    while ($fgets(line, handle)) begin
      if (line.len() > 0 && line.substr(0, 0) != "#" && $sscanf(line, "%s", name) == 1) begin
        if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "ravask_model: unreadable line '%s' in %s", line, path);
        if ($sscanf(name, "threshold_falling_%d", code) == 1 && code >= 0 && code < 32) begin
          threshold_falling[code] = value;
          seen_falling[code] = 1;
        end else if ($sscanf(name, "hysteresis_%d", code) == 1 && code >= 0 && code < 32) begin
          hysteresis[code] = value;
          seen_hysteresis[code] = 1;
        end else begin
          if      (name == "vdd_nominal"      ) begin vdd_nominal       = value; index =  0; end
          else if (name == "vref_nominal"     ) begin vref_nominal      = value; index =  1; end
          else if (name == "ibias_nominal"    ) begin ibias_nominal     = value; index =  2; end
          else if (name == "divider_ratio"    ) begin divider_ratio     = value; index =  3; end
          else if (name == "follower_offset"  ) begin follower_offset   = value; index =  4; end
          else if (name == "follower_body"    ) begin follower_body     = value; index =  5; end
          else if (name == "follower_gain"    ) begin follower_gain     = value; index =  6; end
          else if (name == "sink_current"     ) begin sink_current      = value; index =  7; end
          else if (name == "env_capacitance"  ) begin env_capacitance   = value; index =  8; end
          else if (name == "ladder_resistance") begin ladder_resistance = value; index =  9; end
          else if (name == "lowpass_slow_tau" ) begin lowpass_slow_tau  = value; index = 10; end
          else if (name == "lowpass_fast_tau" ) begin lowpass_fast_tau  = value; index = 11; end
          else if (name == "highpass_gain"    ) begin highpass_gain     = value; index = 12; end
          else if (name == "highpass_tau"     ) begin highpass_tau      = value; index = 13; end
          else if (name == "floor_ratio"      ) begin floor_ratio       = value; index = 14; end
          else if (name == "floor_slew"       ) begin floor_slew        = value; index = 15; end
          else if (name == "vm_nominal"       ) begin vm_nominal        = value; index = 16; end
          else if (name == "vm_supply"        ) begin vm_supply         = value; index = 17; end
          else if (name == "vm_tau"           ) begin vm_tau            = value; index = 18; end
          else if (name == "threshold_supply" ) begin threshold_supply  = value; index = 19; end
          else if (name == "fall_delay"       ) begin fall_delay        = value; index = 20; end
          else if (name == "rise_delay"       ) begin rise_delay        = value; index = 21; end
          else if (name == "reference_tau"    ) begin reference_tau     = value; index = 22; end
          else if (name == "inject_step"      ) begin inject_step       = value; index = 23; end
          else $fatal(1, "ravask_model: unknown parameter %s in %s", name, path);
          if (seen[index]) $fatal(1, "ravask_model: %s given twice in %s", name, path);
          seen[index] = 1;
        end
      end
    end
    $fclose(handle);

    foreach (seen[k])
      if (!seen[k]) $fatal(1, "ravask_model: parameter %0d of %0d missing in %s", k, ScalarCount, path);
    foreach (seen_falling[k])
      if (!seen_falling[k] || !seen_hysteresis[k]) $fatal(1, "ravask_model: code %0d has no threshold in %s", k, path);
  endtask

  // ------------------------------------------------------------------------
  // Calibration logic, the product's own RTL
  // ------------------------------------------------------------------------

  ravask_cal calibration (
    .clk    (clk),
    .en     (en),
    .comp   (data),
    .settle (settle),
    .clamp  (clamp),
    .hold   (hold),
    .inject (inject),
    .valid  (valid),
    .trim   (trim)
  );

  // ------------------------------------------------------------------------
  // Node voltages (V) and comparator state
  // ------------------------------------------------------------------------

  real tap, env, lp1, lp2, lp2_previous, inp, vm, inm, held, held_base;
  real step, slow_keep, fast_keep, highpass_keep, vm_keep, reference_keep;
  real overdrive, threshold, current_scale, vm_target, comparator_in;
  bit  decision, pending;
  logic pending_level;
  realtime pending_time;

  initial begin
    read_parameters();
    step           = TimeStep * 1e-9;
    slow_keep      = $exp(-step / lowpass_slow_tau);
    fast_keep      = $exp(-step / lowpass_fast_tau);
    highpass_keep  = $exp(-step / highpass_tau);
    vm_keep        = $exp(-step / vm_tau);
    reference_keep = $exp(-step / reference_tau);

    tap = 0.0;  env = 0.0;  lp1 = 0.0;  lp2 = 0.0;  lp2_previous = 0.0;
    inp = 0.0;  vm  = 0.0;  inm = 0.0;  held = 0.0; held_base = 0.0;
    decision = 1'b0;
    pending  = 1'b0;
    data     = 1'b0;

    forever begin
      #(TimeStep);
      update();
    end
  end

  task automatic update;
    real follower_conductance, env_conductance, env_target;

    // bias: every current scales with ibias and is off while en is low
    current_scale = en === 1'b1 ? ibias / ibias_nominal : 0.0;

    // V_m, following the supply through the buffer's own pole
    vm_target = en === 1'b1 ? vm_nominal + vm_supply * (vdd - vdd_nominal) : 0.0;
    vm = vm_target + (vm - vm_target) * vm_keep;

    // divider
    tap = divider_ratio * coil;

    // Detector. The follower pulls env towards tap less its threshold with
    // the conductance it has at that overdrive, while the sink and the first
    // low-pass resistor drain it; env moves by the exact first-order step.
    overdrive = tap - env - (follower_offset + follower_body * env);
    follower_conductance = (overdrive > 0.0 && current_scale > 0.0) ? follower_gain * overdrive : 0.0;
    env_conductance = follower_conductance + 1.0 / ladder_resistance;
    env_target = (follower_conductance * (env + overdrive) + lp1 / ladder_resistance
                  - sink_current * current_scale) / env_conductance;
    env = env_target + (env - env_target) * $exp(-step * env_conductance / env_capacitance);
    if (env < 0.0) env = 0.0;

    // two low-pass sections
    lp2_previous = lp2;
    lp1 = env + (lp1 - env) * slow_keep;
    lp2 = lp1 + (lp2 - lp1) * fast_keep;

    // High-pass to V_m, clamp and floor. R_HP against the low-pass
    // resistors passes only highpass_gain of each step.
    if (clamp === 1'b1) begin
      inp = vm;
    end else begin
      inp = vm + (inp + highpass_gain * (lp2 - lp2_previous) - vm) * highpass_keep;
      if (inp < floor_ratio * vm && current_scale > 0.0) inp = inp + floor_slew * step;
    end

    // reference input and held gate
    if (settle === 1'b1) begin
      inm       = vm;
      held_base = vm;
    end else begin
      inm = vm + (inm - vm) * reference_keep;
    end
    held = held_base - (inject === 1'b1 ? inject_step * vref / vref_nominal : 0.0);

    // Comparator: a Schmitt trigger on the code's thresholds (read at
    // 5 mV/us), each edge reaching data after its own delay. A decision that turns
    // back before its edge is out is lost, as in the output stage.
    comparator_in = (hold === 1'b1 ? held : inp) - inm;
    if (current_scale == 0.0) begin
      decision = 1'b0;
      pending  = 1'b0;
      data     = 1'b0;
    end else begin
      threshold = threshold_falling[trim] + threshold_supply * (vdd - vdd_nominal);
      if (decision && comparator_in < threshold) begin
        decision = 1'b0;
        schedule(1'b0, fall_delay);
      end else if (!decision && comparator_in > threshold + hysteresis[trim]) begin
        decision = 1'b1;
        schedule(1'b1, rise_delay);
      end
      if (pending && $realtime >= pending_time) begin
        data    = pending_level;
        pending = 1'b0;
      end
    end
  endtask

  task automatic schedule(input logic level, input real delay);
    if (data == level) begin
      pending = 1'b0;
    end else begin
      pending       = 1'b1;
      pending_level = level;
      pending_time  = $realtime + delay * 1e9;
    end
  endtask

endmodule
