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
  real follower_offset, follower_body, follower_gain, sink_current, env_capacitance, ladder_resistance, ladder_tau;
  real lowpass_slow_tau, lowpass_fast_tau, highpass_gain, highpass_tau, floor_ratio, floor_slew, floor_integral;
  real vm_nominal, vm_supply, vm_tau;
  real threshold_falling [0:31];
  real hysteresis        [0:31];
  real threshold_supply, reference_tau, inject_step;
  real pole_tau, fall_integral, rise_integral, fall_turn_delay, rise_turn_delay, fall_delay, ramp_slope, ramp_trip;

  localparam int ScalarCount = 32;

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
          else if (name == "reference_tau"    ) begin reference_tau     = value; index = 20; end
          else if (name == "inject_step"      ) begin inject_step       = value; index = 21; end
          else if (name == "pole_tau"         ) begin pole_tau          = value; index = 22; end
          else if (name == "fall_integral"    ) begin fall_integral     = value; index = 23; end
          else if (name == "rise_integral"    ) begin rise_integral     = value; index = 24; end
          else if (name == "fall_delay"       ) begin fall_delay        = value; index = 25; end
          else if (name == "ramp_slope"       ) begin ramp_slope        = value; index = 26; end
          else if (name == "ramp_trip"        ) begin ramp_trip         = value; index = 27; end
          else if (name == "ladder_tau"       ) begin ladder_tau        = value; index = 28; end
          else if (name == "fall_turn_delay"  ) begin fall_turn_delay   = value; index = 29; end
          else if (name == "rise_turn_delay"  ) begin rise_turn_delay   = value; index = 30; end
          else if (name == "floor_integral"   ) begin floor_integral    = value; index = 31; end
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

  real tap, env, ladder, lp1, lp2, lp2_previous, inp, inpf, vm, inm, held, held_base;
  real step, slow_keep, fast_keep, highpass_keep, vm_keep, reference_keep, pole_keep, ladder_keep;
  real overdrive, threshold, current_scale, vm_target, comparator_in;
  real integral, ramp, floor_sum;
  bit  decision, falling, turning;
  realtime fall_time, turn_time;

  initial begin
    read_parameters();
    step           = TimeStep * 1e-9;
    slow_keep      = $exp(-step / lowpass_slow_tau);
    fast_keep      = $exp(-step / lowpass_fast_tau);
    highpass_keep  = $exp(-step / highpass_tau);
    vm_keep        = $exp(-step / vm_tau);
    reference_keep = $exp(-step / reference_tau);
    pole_keep      = $exp(-step / pole_tau);
    ladder_keep    = $exp(-step / ladder_tau);

    tap = 0.0;  env = 0.0;  ladder = 0.0;  lp1 = 0.0;  lp2 = 0.0;  lp2_previous = 0.0;
    inp = 0.0;  inpf = 0.0; vm  = 0.0;  inm = 0.0;  held = 0.0; held_base = 0.0;
    integral  = -rise_integral;
    ramp      = 0.0;
    floor_sum = 0.0;
    decision = 1'b0;
    falling  = 1'b0;
    turning  = 1'b0;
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
    // The resistor's far end is the ladder's input as env sees it, which
    // follows env through ladder_tau.
    overdrive = tap - env - (follower_offset + follower_body * env);
    follower_conductance = (overdrive > 0.0 && current_scale > 0.0) ? follower_gain * overdrive : 0.0;
    env_conductance = follower_conductance + 1.0 / ladder_resistance;
    env_target = (follower_conductance * (env + overdrive) + ladder / ladder_resistance
                  - sink_current * current_scale) / env_conductance;
    env = env_target + (env - env_target) * $exp(-step * env_conductance / env_capacitance);
    if (env < 0.0) env = 0.0;
    ladder = env + (ladder - env) * ladder_keep;

    // two low-pass sections, fitted to inp over env
    lp2_previous = lp2;
    lp1 = env + (lp1 - env) * slow_keep;
    lp2 = lp1 + (lp2 - lp1) * fast_keep;

    // High-pass to V_m, clamp and floor. R_HP against the low-pass
    // resistors passes only highpass_gain of each step. The floor
    // comparator integrates how far inp lies under the floor and turns the
    // injector on once that passes floor_integral.
    if (clamp === 1'b1) begin
      inp       = vm;
      floor_sum = 0.0;
    end else begin
      inp = vm + (inp + highpass_gain * (lp2 - lp2_previous) - vm) * highpass_keep;
      if (inp < floor_ratio * vm && current_scale > 0.0) begin
        floor_sum = floor_sum + (floor_ratio * vm - inp) * step;
        if (floor_sum > floor_integral) inp = inp + floor_slew * step;
      end else begin
        floor_sum = 0.0;
      end
    end

    // reference input and held gate
    if (settle === 1'b1) begin
      inm       = vm;
      held_base = vm;
    end else begin
      inm = vm + (inm - vm) * reference_keep;
    end
    held = held_base - (inject === 1'b1 ? inject_step * vref / vref_nominal : 0.0);

    // input pole R_f C_f, ahead of the hold switch
    inpf = inp + (inpf - inp) * pole_keep;
    comparator_in = (hold === 1'b1 ? held : inpf) - inm;

    if (current_scale == 0.0) begin
      integral = -rise_integral;
      decision = 1'b0;
      falling  = 1'b0;
      turning  = 1'b0;
      ramp     = vdd;
      data     = 1'b0;
    end else begin
      // The first stage integrates the overdrive past the static threshold
      // of the decision's state on itrim, which the itrim clamp holds within
      // rise_integral below the trip point and the mirror within
      // fall_integral above it. The decision turns a fixed delay after the
      // integral changes sign, and not at all if the sign returns first.
      threshold = threshold_falling[trim] + threshold_supply * (vdd - vdd_nominal)
                + (decision ? 0.0 : hysteresis[trim]);
      integral = integral + (comparator_in - threshold) * current_scale * step;
      if (integral > fall_integral) integral = fall_integral;
      if (integral < -rise_integral) integral = -rise_integral;
      if ((decision && integral < 0.0) || (!decision && integral > 0.0)) begin
        if (!turning) begin
          turning   = 1'b1;
          turn_time = $realtime + (decision ? fall_turn_delay : rise_turn_delay) * 1e9;
        end
        if ($realtime >= turn_time) begin
          turning  = 1'b0;
          decision = !decision;
          falling  = !decision;
          if (!decision) fall_time = $realtime + fall_delay * 1e9;
        end
      end else begin
        turning = 1'b0;
      end

      // The output stage precharges its ramp capacitor to vdd while the
      // decision is low and discharges it by a mirrored current after it
      // rises, so the ramp restarts after every low. Data rises once the
      // ramp reaches the inverter's trip point, taken to scale with vdd.
      if (!decision) ramp = vdd;
      else           ramp = ramp - ramp_slope * current_scale * step;
      if (falling && $realtime >= fall_time) begin
        data    = 1'b0;
        falling = 1'b0;
      end else if (decision && ramp <= ramp_trip * vdd / vdd_nominal) begin
        data = 1'b1;
      end
    end
  endtask

endmodule
