// hatchpump real-number model

`timescale 1ns / 1ps

module hatchpump_model (
    input  logic [4:0] trim,
    input  logic       hold,
    input  logic       cal,
    input  logic       boost,
    input  logic       soft_start,
    input  logic       pre,
    input  real        vin,
    input  real        iload,
    output logic       sense,
    output real        vout,
    output real        vctrl
);

  // Reference and supplies
  real vref = 0.9;
  real vlogic = 1.2;

  // Power stage
  real c_fly = 200e-12;
  real c_tank = 2.6e-9;
  real tau = 8e-9;
  real t_dead = 1.0e-9;
  real q_drive = 6e-12;
  real q_bottom = 1e-12;

  // Ring VCO and clock shifters
  real vco_scale = 5.4e6;
  real vco_vth = 0.62;
  real vco_slope = 0.037;
  real q_vco = 1.0e-12;
  real i_vco_static = 0.0;

  // Error amplifier
  real gm_floor = 0.7e-6;
  real gm_per_hz = 2.4e-12;
  real amp_floor = 0.45e-6;
  real amp_per_hz = 0.8e-12;
  real boost_ratio = 3.0;
  real c_c = 50e-12;
  real rz_gm = 0.5;
  real r_b = 3e3;
  real go_ratio = 1e-3;
  real v_linear = 0.07;
  real band = 0.04;
  real slew_gain = 1e-3;
  real slew_up = 50e-6;
  real slew_down = 40e-6;
  real v_floor = 0.38;
  real v_ceiling = 1.0;

  // Calibration
  real offset = 0.0;
  real trim_step = 1e-3;
  real v_trip = 0.6;
  real c_cal = 50e-15;
  real ss_tau = 1.5e-6;
  real ss_lift = 0.25e6;

  // Shifters
  real i_bits = 1e-9;
  real i_sense = 1e-10;

  // Time step of the transient
  real step_ns = 1.0;

  // Read parameter overrides
  function automatic real read_real(input string name, input real value);
    real given;
    string format;
    format = {name, "=%g"};
    if ($value$plusargs(format, given)) return given;
    return value;
  endfunction

  initial begin
    vref = read_real("vref", vref);
    vlogic = read_real("vlogic", vlogic);
    c_fly = read_real("c_fly", c_fly);
    c_tank = read_real("c_tank", c_tank);
    tau = read_real("tau", tau);
    t_dead = read_real("t_dead", t_dead);
    q_drive = read_real("q_drive", q_drive);
    q_bottom = read_real("q_bottom", q_bottom);
    vco_scale = read_real("vco_scale", vco_scale);
    vco_vth = read_real("vco_vth", vco_vth);
    vco_slope = read_real("vco_slope", vco_slope);
    q_vco = read_real("q_vco", q_vco);
    i_vco_static = read_real("i_vco_static", i_vco_static);
    gm_floor = read_real("gm_floor", gm_floor);
    gm_per_hz = read_real("gm_per_hz", gm_per_hz);
    amp_floor = read_real("amp_floor", amp_floor);
    amp_per_hz = read_real("amp_per_hz", amp_per_hz);
    boost_ratio = read_real("boost_ratio", boost_ratio);
    c_c = read_real("c_c", c_c);
    rz_gm = read_real("rz_gm", rz_gm);
    r_b = read_real("r_b", r_b);
    go_ratio = read_real("go_ratio", go_ratio);
    v_linear = read_real("v_linear", v_linear);
    band = read_real("band", band);
    slew_gain = read_real("slew_gain", slew_gain);
    slew_up = read_real("slew_up", slew_up);
    slew_down = read_real("slew_down", slew_down);
    v_floor = read_real("v_floor", v_floor);
    v_ceiling = read_real("v_ceiling", v_ceiling);
    offset = read_real("offset", offset);
    trim_step = read_real("trim_step", trim_step);
    v_trip = read_real("v_trip", v_trip);
    c_cal = read_real("c_cal", c_cal);
    ss_tau = read_real("ss_tau", ss_tau);
    ss_lift = read_real("ss_lift", ss_lift);
    i_bits = read_real("i_bits", i_bits);
    i_sense = read_real("i_sense", i_sense);
    step_ns = read_real("step_ns", step_ns);
  end

  // Stage equations

  function automatic real r_out(input real fsw);
    real t_on;
    t_on = 1.0 / (2.0 * fsw) - t_dead;
    if (t_on <= 0.0) return 1e12;
    return 1.0 / (4.0 * c_fly * fsw * $tanh(t_on / (2.0 * tau)));
  endfunction

  function automatic real packet(input real fsw, input real supply, input real output_v);
    return (supply / 2.0 - output_v) / (4.0 * fsw * r_out(fsw));
  endfunction

  function automatic real c_out();
    return c_tank + c_fly / 2.0;
  endfunction

  // Ring frequency, exponential in VCTRL while MNC is in weak inversion
  function automatic real fsw_at(input real control);
    real x;
    x = (control - vco_vth) / (2.0 * vco_slope);
    if (x > 30.0) return vco_scale * x * x;
    return vco_scale * $pow($ln(1.0 + $exp(x)), 2.0);
  endfunction

  function automatic real vctrl_at(input real fsw);
    real root;
    root = $sqrt(fsw / vco_scale);
    if (root > 30.0) return vco_vth + 2.0 * vco_slope * root;
    return vco_vth + 2.0 * vco_slope * $ln($exp(root) - 1.0);
  endfunction

  // Controller, amplifier and shifters against fsw
  function automatic real gm_at(input real fsw, input logic awake);
    return (awake ? boost_ratio : 1.0) * (gm_floor + gm_per_hz * fsw);
  endfunction

  function automatic real amp_current(input real fsw, input logic awake);
    return (awake ? boost_ratio : 1.0) * (amp_floor + amp_per_hz * fsw);
  endfunction

  function automatic real controller_current(input real fsw, input logic awake);
    return amp_current(fsw, awake) + q_vco * fsw + i_vco_static + i_bits;
  endfunction

  // Operating point: fsw that carries the load at VOUT = VREF
  // R_out falls with fsw until the dead time takes over, so the search stays below that knee,
  // and the ring's ceiling holds fsw below it too.
  function automatic real fsw_for(input real load, input real supply);
    real low, high, middle;
    low = 1.0;
    high = 1.0 / (2.0 * t_dead) / 3.0;
    if (fsw_at(v_ceiling) < high) high = fsw_at(v_ceiling);
    if ((supply / 2.0 - vref) / r_out(high) < load) return -1.0;
    repeat (200) begin
      middle = $sqrt(low * high);
      if ((supply / 2.0 - vref) / r_out(middle) < load) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  // Efficiency in percent at a steady load, -1 where the stage cannot carry it
  function automatic real efficiency(input real load, input real supply, input logic awake);
    real fsw, p_in;
    fsw = fsw_for(load, supply);
    if (fsw < 0.0) return -1.0;
    p_in = supply * (load / 2.0 + fsw * (q_drive + q_bottom) + controller_current(fsw, awake)) + vlogic * i_sense;
    return 100.0 * vref * load / p_in;
  endfunction

  // Loop gain at a steady load
  // L(s) = gm (1 + s R_z C_c) / (s C_c + g_o) * (dI/dVCTRL) / (1/R_out + s C_out) * exp(-s T_d),
  // with T_d half a packet interval for the sampling of the packets.
  function automatic real loop_magnitude(input real w, input real load, input real supply, input logic awake);
    real fsw, gm, rz, g_o, slope;
    fsw = fsw_for(load, supply);
    gm = gm_at(fsw, awake);
    rz = rz_gm / gm;
    g_o = go_ratio * gm;
    slope = stage_slope(fsw, supply);
    return gm * $hypot(1.0, w * rz * c_c) / $hypot(g_o, w * c_c) * slope / $hypot(1.0 / r_out(fsw), w * c_out());
  endfunction

  function automatic real loop_phase(input real w, input real load, input real supply, input logic awake);
    real fsw, gm, rz, g_o;
    fsw = fsw_for(load, supply);
    gm = gm_at(fsw, awake);
    rz = rz_gm / gm;
    g_o = go_ratio * gm;
    return $atan(w * rz * c_c) - $atan2(w * c_c, g_o) - $atan2(w * c_out(), 1.0 / r_out(fsw)) - w / (8.0 * fsw);
  endfunction

  // Stage current against VCTRL at VOUT = VREF
  function automatic real stage_slope(input real fsw, input real supply);
    real control;
    control = vctrl_at(fsw);
    return (supply / 2.0 - vref) * (1.0 / r_out(fsw_at(control + 1e-4)) - 1.0 / r_out(fsw_at(control - 1e-4))) / 2e-4;
  endfunction

  // Crossover in rad/s, -1 where the loop gain is not above one at 1 rad/s and below it at fsw
  function automatic real crossover(input real load, input real supply, input logic awake);
    real fsw, low, high, middle;
    fsw = fsw_for(load, supply);
    if (fsw < 0.0) return -1.0;
    low = 1.0;
    high = 2.0 * 3.14159265358979 * fsw;
    if (loop_magnitude(low, load, supply, awake) < 1.0 || loop_magnitude(high, load, supply, awake) > 1.0) return -1.0;
    repeat (100) begin
      middle = $sqrt(low * high);
      if (loop_magnitude(middle, load, supply, awake) > 1.0) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  // Phase margin in degrees, -999 where no crossover is found
  function automatic real phase_margin(input real load, input real supply, input logic awake);
    real w;
    w = crossover(load, supply, awake);
    if (w < 0.0) return -999.0;
    return 180.0 + loop_phase(w, load, supply, awake) * 180.0 / 3.14159265358979;
  endfunction

  // Transient state
  real v_cc;
  real soft_node;
  real phase;
  real fsw;
  real error_v;
  real amp_out;
  logic firing;

  // Start from a steady load
  task automatic settle(input real load, input real supply);
    real found;
    found = fsw_for(load, supply);
    if (found < 0.0) found = fsw_at(supply);
    vout = vref;
    vctrl = vctrl_at(found);
    v_cc = vctrl;
    soft_node = supply;
    phase = 0.0;
  endtask

  initial begin
    vout = 0.0;
    vctrl = 0.0;
    v_cc = 0.0;
    soft_node = 0.0;
    phase = 0.0;
    fsw = 0.0;
    amp_out = 0.0;
    firing = 1'b0;
  end

  function automatic real trim_offset();
    return offset - (real'(trim) - 16.0) * trim_step;
  endfunction

  // Advance one time step
  always #(step_ns) begin : advance
    real dt, target, gm, linear, slew, rz, last_phase, charge;
    dt = step_ns * 1e-9;

    // Soft-start node: high in calibration, low in PARK, charged towards VREF in RAMP, lifted in RUN
    if (cal) soft_node = vin;
    else if (soft_start && !boost) soft_node = 0.0;
    else if (soft_start) soft_node = soft_node + (vref - soft_node) * (1.0 - $exp(-dt / ss_tau));
    else if (soft_node < vin) soft_node = soft_node + ss_lift * dt;

    // Amplifier error, inputs shorted to VREF in calibration
    target = (soft_node < vref) ? soft_node : vref;
    error_v = (cal ? 0.0 : target - vout) + trim_offset();

    // Transconductance, with the adaptive device cut in calibration
    fsw = cal ? 0.0 : fsw_at(vctrl);
    gm = gm_at(fsw, boost);
    linear = gm * v_linear * $tanh(error_v / v_linear);

    // Slew boost outside the band
    slew = 0.0;
    if (boost && error_v > band) slew = slew_gain * (error_v - band);
    if (boost && error_v < -band) slew = slew_gain * (error_v + band);
    if (slew > slew_up) slew = slew_up;
    if (slew < -slew_down) slew = -slew_down;
    firing = (slew != 0.0);
    amp_out = linear + slew;

    // VCTRL: on C_c at the floor in reset and wait, cut from C_c in the search, else C_c with R_z
    if (cal && soft_start) begin
      vctrl = v_floor;
      v_cc = v_floor;
    end else if (cal) begin
      if (pre) vctrl = v_trip;
      else vctrl = vctrl + amp_out * dt / c_cal;
    end else begin
      rz = firing ? r_b : rz_gm / gm;
      v_cc = v_cc + amp_out * dt / c_c;
      if (v_cc < v_floor) v_cc = v_floor;
      vctrl = v_cc + rz * amp_out;
      if (vctrl < v_floor) vctrl = v_floor;

      // The ring's ceiling sinks whatever lifts VCTRL past it
      if (v_cc > v_ceiling) v_cc = v_ceiling;
      if (vctrl > v_ceiling) vctrl = v_ceiling;
    end
    if (vctrl < 0.0) vctrl = 0.0;
    if (vctrl > vin) vctrl = vin;

    // Ring and packets, four a period
    charge = 0.0;
    if (!cal) begin
      last_phase = phase;
      phase = phase + fsw_at(vctrl) * dt;
      if (!hold && $floor(4.0 * phase) > $floor(4.0 * last_phase))
        charge = ($floor(4.0 * phase) - $floor(4.0 * last_phase)) * packet(fsw_at(vctrl), vin, vout);
      if (phase > 1e6) phase = phase - $floor(phase);
    end

    // Tank, which a load cannot pull below ground
    vout = vout + (charge - iload * dt) / c_out();
    if (vout < 0.0) vout = 0.0;
  end

  // Sense comparator, parked once HOLD has fallen
  assign sense = hold && (vctrl > v_trip);

endmodule
