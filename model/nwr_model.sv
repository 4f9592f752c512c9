// ---------------------------------------------------------------------------
// nwr_model.sv   real-number model of the readout
// ---------------------------------------------------------------------------
`timescale 1ns / 1fs

module nwr_model (
  input  wire       photon,    // a rising edge absorbs one photon in the wire
  input  wire [5:0] bias,
  input  wire [6:0] quench,
  input  wire [1:0] miller,
  input  wire [2:0] holdoff,
  output reg        count
);

  // -------------------------------------------------------------------------
  // Parameters, typical values
  // -------------------------------------------------------------------------
  // Names and units follow the model bench's figures, so that its parameter
  // file (+nwr_params=FILE, lines "name value") can set any of them. The
  // defaults are the bench's figures at tt with the extracted core.

  // bench nanowire
  real lk_nh              = 50.0;
  real lbond_nh           = 1.0;
  real cpad_ff            = 100.0;
  real rhot_kohm          = 10.0;
  real icrit_ua           = 22.0;
  real iheal_ua           = 2.0;
  real theal_ps           = 100.0;
  real tset_ps            = 3.0;
  real tsnap_ps           = 5.0;
  real hmin               = 0.01;
  real photon_ps          = 80.0;    // trig above 0.5 V in the photon benches

  // node, switch and bias
  real r_load_kohm        = 20.04;
  real c_node_ff          = 152.5;
  real code_step_ua       = 0.4998;
  real rq_bit0_ohm        = 5189.0;
  real rq_bit1_ohm        = 2506.0;
  real rq_bit2_ohm        = 1232.0;
  real rq_bit3_ohm        = 611.5;
  real rq_bit4_ohm        = 304.6;
  real rq_bit5_ohm        = 152.0;
  real rq_bit6_ohm        = 75.9;
  real close_ns           = 0.28;
  real release_ns         = 1.24;
  real damper_ns          = 5.84;
  real damper_ms          = 2.72;
  real release_fc_per_ms  = 0.0;     // charge put on the node per mS of selected bits opened
  real release_tau_ns     = 0.4;     // its edge
  real damper_fc          = 0.0;     // charge put on the node as the damper opens
  real damper_tau_ns      = 1.0;     // its edge
  real switch_edge_ns     = 0.013;
  real steer_off_ns       = 0.30;
  real return_start_ns    = 1.43;
  real return_end_ns      = 4.63;

  // amplifier and servo
  real vset_mv            = 350.8;
  real servo_offset_mv    = 1.0;
  real amp_gain           = 12.79;
  real amp_pole_mhz       = 145.4;
  real amp_pole2_mhz      = 1351.0;
  real highpass_khz       = 967.0;
  real servo_ugf_khz      = 69.1;
  real vamp_floor_mv      = 36.9;
  real vdd_v              = 1.2;

  // comparator
  real threshold_mv       = 70.17;
  real offset_mv          = 5.17;
  real hysteresis_mv      = 8.54;
  real comp_fixed_ns      = 0.113;
  real comp_integral_mvns = 54.2;
  real comp_release_ns    = 7.7;

  // latch and timers
  real latch_q_ns         = 0.268;
  real latch_count_ns     = 0.330;
  real holdoff_ns         = 20.19;
  real holdoff3_ns        = 14.77;
  real steer_ns           = 4.55;
  real blank_ns           = 7.44;
  real poweron_ns         = 0.0;
  real latch_limit_ns     = 50.0;

  // Fixed step of the analog loop. The stiffest terms (Lk/Rhot = 5 ps and
  // the 3 ps hotspot set) are integrated implicitly, so accuracy sets the
  // step, not stability. 2 ps puts the photon-to-count delay within 0.1% of
  // a 0.5 ps run, and a 600 ns train runs in a few seconds.
  real step_ns            = 0.002;

  // -------------------------------------------------------------------------
  // State readable by a testbench
  // -------------------------------------------------------------------------
  real    wire_current;        // A, through the nanowire
  real    node;                // V, at the snspd pin
  real    vamp;                // V, amplifier output
  real    hotspot;             // 0 superconducting, 1 resistive
  real    dac_current;         // A, code current reaching the node
  real    switch_siemens;      // quench switch conductance
  real    baseline;            // V, servoed vamp baseline
  reg     det;
  reg     q;
  reg     steer;
  reg     blank;
  reg     ready;
  reg     latched;             // hotspot held longer than latch_limit_ns
  integer photons;
  integer counts;
  integer afterpulses;         // counts with no photon since the last count
  integer latch_events;
  real    crossing_ns;         // time of the last threshold crossing
  real    crossing_slope;      // V/ns at that crossing
  real    resistive_ns;        // length of the present resistive spell

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  // Icarus compares a string case item bit by bit, so names are matched
  // with == in a chain.
  task automatic set_parameter(input string name, input real value);
    if      (name == "lk_nh")              lk_nh = value;
    else if (name == "lbond_nh")           lbond_nh = value;
    else if (name == "cpad_ff")            cpad_ff = value;
    else if (name == "rhot_kohm")          rhot_kohm = value;
    else if (name == "icrit_ua")           icrit_ua = value;
    else if (name == "iheal_ua")           iheal_ua = value;
    else if (name == "theal_ps")           theal_ps = value;
    else if (name == "tset_ps")            tset_ps = value;
    else if (name == "tsnap_ps")           tsnap_ps = value;
    else if (name == "hmin")               hmin = value;
    else if (name == "photon_ps")          photon_ps = value;
    else if (name == "r_load_kohm")        r_load_kohm = value;
    else if (name == "c_node_ff")          c_node_ff = value;
    else if (name == "code_step_ua")       code_step_ua = value;
    else if (name == "rq_bit0_ohm")        rq_bit0_ohm = value;
    else if (name == "rq_bit1_ohm")        rq_bit1_ohm = value;
    else if (name == "rq_bit2_ohm")        rq_bit2_ohm = value;
    else if (name == "rq_bit3_ohm")        rq_bit3_ohm = value;
    else if (name == "rq_bit4_ohm")        rq_bit4_ohm = value;
    else if (name == "rq_bit5_ohm")        rq_bit5_ohm = value;
    else if (name == "rq_bit6_ohm")        rq_bit6_ohm = value;
    else if (name == "close_ns")           close_ns = value;
    else if (name == "release_ns")         release_ns = value;
    else if (name == "damper_ns")          damper_ns = value;
    else if (name == "damper_ms")          damper_ms = value;
    else if (name == "release_fc_per_ms")  release_fc_per_ms = value;
    else if (name == "release_tau_ns")     release_tau_ns = value;
    else if (name == "damper_fc")          damper_fc = value;
    else if (name == "damper_tau_ns")      damper_tau_ns = value;
    else if (name == "switch_edge_ns")     switch_edge_ns = value;
    else if (name == "steer_off_ns")       steer_off_ns = value;
    else if (name == "return_start_ns")    return_start_ns = value;
    else if (name == "return_end_ns")      return_end_ns = value;
    else if (name == "vset_mv")            vset_mv = value;
    else if (name == "servo_offset_mv")    servo_offset_mv = value;
    else if (name == "amp_gain")           amp_gain = value;
    else if (name == "amp_pole_mhz")       amp_pole_mhz = value;
    else if (name == "amp_pole2_mhz")      amp_pole2_mhz = value;
    else if (name == "highpass_khz")       highpass_khz = value;
    else if (name == "servo_ugf_khz")      servo_ugf_khz = value;
    else if (name == "vamp_floor_mv")      vamp_floor_mv = value;
    else if (name == "vdd_v")              vdd_v = value;
    else if (name == "threshold_mv")       threshold_mv = value;
    else if (name == "offset_mv")          offset_mv = value;
    else if (name == "hysteresis_mv")      hysteresis_mv = value;
    else if (name == "comp_fixed_ns")      comp_fixed_ns = value;
    else if (name == "comp_integral_mvns") comp_integral_mvns = value;
    else if (name == "comp_release_ns")    comp_release_ns = value;
    else if (name == "latch_q_ns")         latch_q_ns = value;
    else if (name == "latch_count_ns")     latch_count_ns = value;
    else if (name == "holdoff_ns")         holdoff_ns = value;
    else if (name == "holdoff3_ns")        holdoff3_ns = value;
    else if (name == "steer_ns")           steer_ns = value;
    else if (name == "blank_ns")           blank_ns = value;
    else if (name == "poweron_ns")         poweron_ns = value;
    else if (name == "latch_limit_ns")     latch_limit_ns = value;
    else if (name == "step_ns")            step_ns = value;
    else
      $fatal(1, "nwr_model: unknown parameter %s", name);
  endtask

  // A file that is named must exist and parse completely, because a corner
  // run on defaults would pass for a corner run.
  task automatic read_parameters();
    string  path;
    string  line;
    string  name;
    string  extra;
    real    value;
    integer handle;
    integer fields;
    integer number;
    if (!$value$plusargs("nwr_params=%s", path)) begin
      $display("nwr_model: no +nwr_params, typical defaults");
      return;
    end
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "nwr_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, handle)) begin
      number = number + 1;
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %g %s", name, value, extra);
      if (fields <= 0 || name == "")
        continue;
      if (name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "nwr_model: %s:%0d: expected \"name value\": %s", path, number, line);
      set_parameter(name, value);
    end
    $fclose(handle);
  endtask

  task automatic require(input bit holds, input string rule);
    if (!holds)
      $fatal(1, "nwr_model: parameters break the rule %s", rule);
  endtask

  task automatic check_parameters();
    require(lk_nh > 0.0 && lbond_nh >= 0.0, "lk_nh > 0, lbond_nh >= 0");
    require(c_node_ff + cpad_ff > 0.0, "c_node_ff + cpad_ff > 0");
    require(rhot_kohm > 0.0 && r_load_kohm > 0.0, "rhot_kohm, r_load_kohm > 0");
    require(tset_ps > 0.0 && theal_ps > 0.0 && tsnap_ps > 0.0, "tset_ps, theal_ps, tsnap_ps > 0");
    require(rq_bit0_ohm > 0.0 && rq_bit1_ohm > 0.0 && rq_bit2_ohm > 0.0 && rq_bit3_ohm > 0.0
            && rq_bit4_ohm > 0.0 && rq_bit5_ohm > 0.0 && rq_bit6_ohm > 0.0, "rq_bit*_ohm > 0");
    require(switch_edge_ns > 0.0 && damper_ns > release_ns, "switch_edge_ns > 0, damper_ns > release_ns");
    require(release_tau_ns > 0.0 && damper_tau_ns > 0.0, "release_tau_ns > 0, damper_tau_ns > 0");
    require(return_end_ns > return_start_ns, "return_end_ns > return_start_ns");
    require(amp_gain > 0.0 && amp_pole_mhz > 0.0 && amp_pole2_mhz > 0.0, "amp_gain and poles > 0");
    require(highpass_khz > 0.0 && servo_ugf_khz >= 0.0, "highpass_khz > 0, servo_ugf_khz >= 0");
    require(comp_integral_mvns >= 0.0 && comp_fixed_ns >= 0.0, "comparator terms >= 0");
    require(holdoff3_ns > 0.0 && holdoff_ns > holdoff3_ns, "holdoff_ns > holdoff3_ns > 0");
    require(holdoff_time(3'd7) > 0.0, "a positive hold-off at code 7");
    require(step_ns > 0.0 && step_ns <= 0.01, "0 < step_ns <= 0.01");
  endtask

  // -------------------------------------------------------------------------
  // Code maps
  // -------------------------------------------------------------------------
  function automatic real quench_siemens(input [6:0] code);
    real total;
    total = 0.0;
    if (code[0]) total = total + 1.0 / rq_bit0_ohm;
    if (code[1]) total = total + 1.0 / rq_bit1_ohm;
    if (code[2]) total = total + 1.0 / rq_bit2_ohm;
    if (code[3]) total = total + 1.0 / rq_bit3_ohm;
    if (code[4]) total = total + 1.0 / rq_bit4_ohm;
    if (code[5]) total = total + 1.0 / rq_bit5_ohm;
    if (code[6]) total = total + 1.0 / rq_bit6_ohm;
    return total;
  endfunction

  // Hold-off of code c is scale/(c + 1) - cut, through the codes 2 and 3.
  // The cut is the charge shared with the starving devices when q rises.
  function automatic real holdoff_time(input [2:0] code);
    real scale;
    real cut;
    scale = 12.0 * (holdoff_ns - holdoff3_ns);
    cut = 3.0 * holdoff_ns - 4.0 * holdoff3_ns;
    return scale / (code + 1.0) - cut;
  endfunction

  // -------------------------------------------------------------------------
  // Photons
  // -------------------------------------------------------------------------
  real trig_until;
  real last_photon;
  real last_count;

  initial begin
    trig_until = -1.0;
    last_photon = -1.0;
    last_count = -1.0;
    photons = 0;
  end

  always @(posedge photon) begin
    trig_until = $realtime + photon_ps * 1e-3;
    last_photon = $realtime;
    photons = photons + 1;
  end

  // -------------------------------------------------------------------------
  // Analog loop
  // -------------------------------------------------------------------------
  real now;
  real dt;
  real inductance;
  real capacitance;
  real load_siemens;
  real current_abs;
  real warm;
  real over;
  real set;
  real grow;
  real set_rate;
  real heal_rate;
  real growth;
  real tau;
  real share;
  real switch_target;
  real opened;
  real injected;
  real pending = 0.0;
  real damper_pending = 0.0;
  reg  damper_started = 1'b0;
  real lowpass;
  real coupled;
  real cascode;
  real target;
  real previous_vamp;
  real trip_fall;
  real trip_rise;
  real overdrive;
  real servo_rate;

  // edge times in ns; a negative time has not been scheduled
  real det_rise_at;
  real det_fall_at;
  real q_rise_at;
  real q_fall_at;
  real count_rise_at;
  real count_fall_at;
  real steer_on_at;
  real steer_off_at;
  real blank_off_at;
  real resistive_since;
  reg  setting;
  reg  loaded = 1'b0;
  reg  biased = 1'b0;

  initial begin
    read_parameters();
    check_parameters();

    count = 1'b0;
    det = 1'b0;
    q = 1'b0;
    setting = 1'b0;
    steer = 1'b0;
    blank = 1'b0;
    ready = 1'b0;
    latched = 1'b0;
    counts = 0;
    afterpulses = 0;
    latch_events = 0;
    crossing_ns = -1.0;
    crossing_slope = 0.0;
    resistive_ns = 0.0;
    resistive_since = -1.0;

    det_rise_at = -1.0;
    det_fall_at = -1.0;
    q_rise_at = -1.0;
    q_fall_at = -1.0;
    count_rise_at = -1.0;
    count_fall_at = -1.0;
    steer_on_at = -1.0;
    steer_off_at = -1.0;
    blank_off_at = -1.0;

    // idle state: wire superconducting, node at 0 V
    dt = step_ns * 1e-9;
    hotspot = 0.0;
    node = 0.0;
    share = 1.0;
    wire_current = 0.0;
    dac_current = 0.0;
    switch_siemens = 0.0;
    lowpass = 0.0;
    baseline = (vset_mv + servo_offset_mv) * 1e-3;
    cascode = baseline;
    vamp = baseline;
    previous_vamp = vamp;
    overdrive = 0.0;

    loaded = 1'b1;
  end

  // the step waits for the parameters of time 0
  always begin
    wait (loaded);
    #(step_ns);
    now = $realtime;

    // The wire starts carrying the code current, so that the tank does not
    // ring at the start. The codes are read after time 0, once driven.
    if (!biased) begin
      wire_current = bias * code_step_ua * 1e-6;
      biased = 1'b1;
    end
    inductance = (lk_nh + lbond_nh) * 1e-9;
    capacitance = (c_node_ff + cpad_ff) * 1e-15;
    load_siemens = 1e-3 / r_load_kohm;
    ready = (now >= poweron_ns);

    // hotspot: set by a photon or above icrit; a warm hotspot carrying more
    // than iheal grows as h (1 - h), otherwise it heals with theal (tsnap
    // below hmin). The steps are the bench wire's tanh steps, so that a
    // hotspot held near iheal settles where the bench wire's does. Rates
    // come from the last state; set and heal are integrated implicitly.
    current_abs = (wire_current < 0.0) ? -wire_current : wire_current;
    warm = 0.5 * (1.0 + $tanh((hotspot - hmin) / 1e-3));
    over = 0.5 * (1.0 + $tanh((current_abs - iheal_ua * 1e-6) / 20e-9));
    set = (now < trig_until) ? 1.0 : 0.5 * (1.0 + $tanh((current_abs - icrit_ua * 1e-6) / 50e-9));
    grow = warm * over;
    set_rate = set / (tset_ps * 1e-12);
    heal_rate = (1.0 - set) * (1.0 - grow)
                * (warm / (theal_ps * 1e-12) + (1.0 - warm) / (tsnap_ps * 1e-12));
    growth = (1.0 - set) * grow * hotspot * (1.0 - hotspot) / (tset_ps * 1e-12);
    hotspot = (hotspot + dt * (set_rate + growth)) / (1.0 + dt * (set_rate + heal_rate));
    if (hotspot > 1.0) hotspot = 1.0;

    // wire: L dI/dt = V - Rhot h I
    wire_current = (wire_current + dt / inductance * node)
                   / (1.0 + dt * rhot_kohm * 1e3 * hotspot / inductance);

    // code current, steered away while steer is high, back on a ramp
    if (steer_on_at >= 0.0 && now >= steer_on_at
        && (steer_off_at < 0.0 || now < steer_off_at))
      share = 0.0;
    else if (steer_off_at >= 0.0 && now >= steer_off_at) begin
      if (now >= steer_off_at + return_end_ns)
        share = 1.0;
      else if (now > steer_off_at + return_start_ns)
        share = (now - steer_off_at - return_start_ns)
                / (return_end_ns - return_start_ns);
      else
        share = 0.0;
    end
    if (!ready)
      share = 0.0;
    dac_current = bias * code_step_ua * 1e-6 * share;

    // quench switch: closes behind q, opens in stages after q falls
    if (q)
      switch_target = (now >= q_rise_at + close_ns) ? quench_siemens(quench) : 0.0;
    else if (q_fall_at >= 0.0 && now < q_fall_at + release_ns)
      switch_target = quench_siemens(quench);
    else if (q_fall_at >= 0.0 && now < q_fall_at + damper_ns)
      switch_target = damper_ms * 1e-3;
    else
      switch_target = 0.0;
    // closing on the fast edge, opening on the release's and the damper's
    // slower edges
    if (switch_target >= switch_siemens)
      tau = switch_edge_ns * 1e-9;
    else if (q_fall_at >= 0.0 && now < q_fall_at + damper_ns)
      tau = release_tau_ns * 1e-9;
    else
      tau = damper_tau_ns * 1e-9;
    opened = switch_siemens;
    switch_siemens = (switch_siemens + dt / tau * switch_target) / (1.0 + dt / tau);

    // The channel of an opening switch leaves partly through the node: the
    // selected bits' in proportion to their conductance, the damper bit's
    // as one charge. Each drains out with its driver's edge rather than at
    // once, since a step would ring the tank.
    opened = (!q && opened > switch_siemens) ? opened - switch_siemens : 0.0;
    if (opened > 0.0 && now < q_fall_at + damper_ns)
      pending = pending + release_fc_per_ms * 1e-12 * opened;
    if (!damper_started && q_fall_at >= 0.0 && !q && now >= q_fall_at + damper_ns) begin
      damper_pending = damper_fc * 1e-15;
      damper_started = 1'b1;
    end
    if (q)
      damper_started = 1'b0;
    injected = pending / (release_tau_ns * 1e-9) + damper_pending / (damper_tau_ns * 1e-9);
    pending = pending - pending / (release_tau_ns * 1e-9) * dt;
    damper_pending = damper_pending - damper_pending / (damper_tau_ns * 1e-9) * dt;

    // node: C dV/dt = Idac - Iwire + Irelease - V (1/Rload + Gq)
    node = (node + dt / capacitance * (dac_current - wire_current + injected))
           / (1.0 + dt / capacitance * (load_siemens + switch_siemens));

    // amplifier: high-pass coupling, gain, cascode and output poles,
    // output clipped at its floor and the supply
    tau = 1.0 / (2.0 * 3.141592653589793 * highpass_khz * 1e3);
    lowpass = (lowpass + dt / tau * node) / (1.0 + dt / tau);
    coupled = node - lowpass;
    target = baseline - amp_gain * coupled;
    tau = 1.0 / (2.0 * 3.141592653589793 * amp_pole2_mhz * 1e6);
    cascode = (cascode + dt / tau * target) / (1.0 + dt / tau);
    tau = 1.0 / (2.0 * 3.141592653589793 * amp_pole_mhz * 1e6);
    previous_vamp = vamp;
    vamp = (vamp + dt / tau * cascode) / (1.0 + dt / tau);
    if (vamp < vamp_floor_mv * 1e-3) vamp = vamp_floor_mv * 1e-3;
    if (vamp > vdd_v) vamp = vdd_v;

    // servo: integrates vamp against vset; crossover scales as 1/(code+1)
    servo_rate = 2.0 * 3.141592653589793 * servo_ugf_khz * 1e3 * 2.0 / (miller + 1.0);
    baseline = baseline - dt * servo_rate * (vamp - (vset_mv + servo_offset_mv) * 1e-3);

    // comparator: trips once the overdrive below the falling trip point
    // has integrated to comp_integral_mvns (mV ns), then after comp_fixed_ns
    trip_fall = (vset_mv - threshold_mv + offset_mv - 0.5 * hysteresis_mv) * 1e-3;
    trip_rise = (vset_mv - threshold_mv + offset_mv + 0.5 * hysteresis_mv) * 1e-3;
    if (!det && det_rise_at < 0.0) begin
      if (vamp < trip_fall) begin
        if (previous_vamp >= trip_fall) begin
          crossing_ns = now - step_ns * (trip_fall - vamp) / (previous_vamp - vamp);
          crossing_slope = (previous_vamp - vamp) / step_ns;
        end
        overdrive = overdrive + (trip_fall - vamp) * dt;
        if (overdrive >= comp_integral_mvns * 1e-12)
          det_rise_at = now + comp_fixed_ns;
      end else
        overdrive = 0.0;
    end
    if (det && det_fall_at < 0.0 && vamp > trip_rise)
      det_fall_at = now + comp_release_ns;
    if (det_rise_at >= 0.0 && now >= det_rise_at) begin
      det = 1'b1;
      det_rise_at = -1.0;
      overdrive = 0.0;
    end
    if (det_fall_at >= 0.0 && now >= det_fall_at) begin
      det = 1'b0;
      det_fall_at = -1.0;
    end

    // latch: set by det while not blanked, reset after the hold-off
    if (det && !blank && !q && !setting && ready) begin
      setting = 1'b1;
      q_rise_at = now + latch_q_ns;
      count_rise_at = now + latch_count_ns;
    end
    if (setting && now >= q_rise_at) begin
      setting = 1'b0;
      q = 1'b1;
      blank = 1'b1;
      steer = 1'b1;
      q_fall_at = q_rise_at + holdoff_time(holdoff);
      steer_on_at = q_rise_at + steer_off_ns;
      steer_off_at = q_rise_at + steer_ns;
      count_fall_at = q_fall_at + latch_count_ns - latch_q_ns;
      blank_off_at = q_fall_at + blank_ns;
    end
    if (count_rise_at >= 0.0 && now >= count_rise_at) begin
      count = 1'b1;
      counts = counts + 1;
      if (last_photon <= last_count)
        afterpulses = afterpulses + 1;
      last_count = now;
      count_rise_at = -1.0;
    end
    if (steer && now >= steer_off_at)
      steer = 1'b0;
    if (q && now >= q_fall_at)
      q = 1'b0;
    if (count && count_fall_at >= 0.0 && now >= count_fall_at) begin
      count = 1'b0;
      count_fall_at = -1.0;
    end
    if (blank && !q && now >= blank_off_at)
      blank = 1'b0;

    // latching: hotspot resistive for longer than latch_limit_ns
    if (hotspot > hmin) begin
      if (resistive_since < 0.0)
        resistive_since = now;
      resistive_ns = now - resistive_since;
      if (!latched && resistive_ns > latch_limit_ns) begin
        latched = 1'b1;
        latch_events = latch_events + 1;
      end
    end else begin
      resistive_since = -1.0;
      resistive_ns = 0.0;
      latched = 1'b0;
    end
  end

endmodule
