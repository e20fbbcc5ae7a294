// -----------------------------------------------------------------------------
// sf_model.sv
// Real-number model of the interface around sf_ctrl
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sf_model (
  input  logic       rst_n,
  input  logic       code_force,
  input  logic [4:0] code_in,
  output logic       tick,
  output logic       off_p,
  output logic       off_n,
  output logic       res,
  output logic       vs_cal,
  output logic       vs_high,
  output logic       run,
  output logic       half,
  output logic       cal_done,
  output logic [4:0] code,
  output logic [4:0] timer_code,
  output logic [5:0] enables
);

  // ---------------------------------------------------------------- constants
  localparam real PI  = 3.14159265358979;
  localparam real NS  = 1e-9;
  localparam real EPS = 1e-12;

  // A step rings at 1 to 4 us, so 10 ns keeps the trapezoidal phase error of
  // the flip loop near 1e-5 of a period. Between flips every node moves with
  // the 50 Hz source, CP x RP (32 ms) or CP x r_pass (about 100 us), all
  // solved exactly for a source held over the step; 1 us then places the
  // rectifier's edges to within 1 us of a 10 ms half-cycle.
  localparam real H_FLIP = 10e-9;
  localparam real H_HOLD = 1e-6;

  // VS flags of sf_vreg, as its block bench finds them over the crossings of
  // the ranges: vs_cal 3.00 to 3.12 V, vs_high 5.09 to 5.27 V rising and
  // 4.57 to 4.83 V falling.
  localparam real VS_CAL_V       = 3.05;
  localparam real VS_HIGH_RISE_V = 5.2;
  localparam real VS_HIGH_FALL_V = 4.7;

  // Configs, from the enables {sa1, sa2, sb1, sb2, sc1, sc2}
  localparam int OFF = 0;
  localparam int CFG_A = 1;
  localparam int CFG_B = 2;
  localparam int CFG_Z = 3;
  localparam int ILLEGAL = 4;

  function automatic int config_of(input logic [5:0] en);
    case (en)
      6'b000000: return OFF;
      6'b101010: return CFG_A;
      6'b011001: return CFG_B;
      6'b100100: return CFG_Z;
      default:   return ILLEGAL;
    endcase
  endfunction

  // ---------------------------------------------------------------- board
  // The specification's board; L and its resistance follow the inductor.
  real source_amplitude = 40e-6;
  real frequency        = 50.0;
  real cp               = 32e-9;
  real rp               = 1e6;
  real cb               = 1e-6;
  real inductance       = 47e-6;
  real resistance       = 10.0;

  // ---------------------------------------------------------------- measured parameters
  string corner;
  real   vs_hold;
  real   r_a, r_b, r_z;
  real   r_pass;
  real   t_off_delay;
  real   i_off_threshold;
  real   v_turn_on;
  real   t_dead;
  real   width_search [0:31];
  real   width_run    [0:31];
  real   v_res_offset;
  real   i_quiescent;
  real   bridge_v [$];
  real   bridge_i [$];

  // Record runs may scale every width, as a spread of the timer's R x C
  real   timer_scale = 1.0;

  logic  ready = 1'b0;

  // ---------------------------------------------------------------- state
  real  vs;
  real  source_origin = 0.0;
  real  vpn           = 0.0;
  real  vb            = 0.0;
  real  il            = 0.0;
  real  q_vs          = 0.0;
  real  t_last        = 0.0;
  int   active        = OFF;
  int   side          = 0;
  real  t_turn_off    = -1.0;
  real  t_tick_rise   = -1.0;
  real  t_tick_fall   = -1.0;
  int   run_latched   = 0;
  int   code_latched  = 0;
  logic half_latched  = 1'b0;
  int   illegal_configs = 0;

  // ---------------------------------------------------------------- parameter file
  function automatic bit is_number(input string text);
    int i;
    int digits;
    int exponent_digits;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      exponent_digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real number_of(input string text, input string path, input int line_number);
    if (!is_number(text))
      $fatal(1, "sf_model: %s line %0d: '%s' is not a number", path, line_number, text);
    return text.atoreal();
  endfunction

  string seen [$];

  function automatic bit listed(input string name);
    foreach (seen[k]) if (seen[k] == name) return 1'b1;
    return 1'b0;
  endfunction

  // Each name once, every name present; bridge_iv once a point.
  task automatic read_parameters(input string path);
    int    handle;
    int    line_number;
    int    fields;
    int    index;
    int    i;
    string line;
    string name;
    string first;
    string second;
    string extra;
    string scalar_names [$];
    real   value;
    byte   tens;
    byte   units;

    scalar_names = '{"vs_hold", "r_a", "r_b", "r_z", "r_pass", "t_off_delay",
                     "i_off_threshold", "t_dead", "v_res_offset", "i_quiescent"};
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "sf_model: no parameter file %s", path);

    line_number = 0;
    while ($fgets(line, handle) != 0) begin
      line_number++;
      for (i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else        line = line.substr(0, i - 1);
          break;
        end
      end
      name   = "";
      first  = "";
      second = "";
      extra  = "";
      fields = $sscanf(line, "%s %s %s %s", name, first, second, extra);
      if (fields <= 0 || name == "") continue;

      if (name == "bridge_iv") begin
        if (fields != 3)
          $fatal(1, "sf_model: %s line %0d: bridge_iv takes a voltage and a current", path, line_number);
        bridge_v.push_back(number_of(first, path, line_number));
        bridge_i.push_back(number_of(second, path, line_number));
        continue;
      end

      if (fields != 2)
        $fatal(1, "sf_model: %s line %0d: '%s' takes one value", path, line_number, name);
      if (listed(name))
        $fatal(1, "sf_model: %s line %0d: '%s' given twice", path, line_number, name);
      seen.push_back(name);

      if (name == "corner") begin
        corner = first;
        continue;
      end
      value = number_of(first, path, line_number);

      if (name.len() == 15 && name.substr(0, 12) == "width_search_" ||
          name.len() == 12 && name.substr(0, 9) == "width_run_") begin
        tens  = name[name.len() - 2];
        units = name[name.len() - 1];
        index = 10 * (tens - "0") + (units - "0");
        if (tens < "0" || tens > "9" || units < "0" || units > "9" || index > 31)
          $fatal(1, "sf_model: %s line %0d: unknown name '%s'", path, line_number, name);
        if (value <= 0.0)
          $fatal(1, "sf_model: %s line %0d: %s must be positive", path, line_number, name);
        if (name[6] == "s") width_search[index] = value;
        else                width_run[index]    = value;
        continue;
      end

      if      (name == "vs_hold")         vs_hold         = value;
      else if (name == "r_a")             r_a             = value;
      else if (name == "r_b")             r_b             = value;
      else if (name == "r_z")             r_z             = value;
      else if (name == "r_pass")          r_pass          = value;
      else if (name == "t_off_delay")     t_off_delay     = value;
      else if (name == "i_off_threshold") i_off_threshold = value;
      else if (name == "v_turn_on")       v_turn_on       = value;
      else if (name == "t_dead")          t_dead          = value;
      else if (name == "v_res_offset")    v_res_offset    = value;
      else if (name == "i_quiescent")     i_quiescent     = value;
      else $fatal(1, "sf_model: %s line %0d: unknown name '%s'", path, line_number, name);
    end
    $fclose(handle);

    // v_turn_on is optional. Where it is missing, the comparator's value at
    // tt stands in: 42.7 mV with its input rising at 50 uV/us, against
    // 4.9 mV at turn-off.
    if (!listed("v_turn_on")) v_turn_on = 42.7e-3;

    // presence
    if (!listed("corner")) $fatal(1, "sf_model: %s: no corner", path);
    foreach (scalar_names[k])
      if (!listed(scalar_names[k])) $fatal(1, "sf_model: %s: no %s", path, scalar_names[k]);
    for (i = 0; i < 32; i++) begin
      if (!listed($sformatf("width_search_%02d", i)))
        $fatal(1, "sf_model: %s: no width_search_%02d", path, i);
      if (!listed($sformatf("width_run_%02d", i)))
        $fatal(1, "sf_model: %s: no width_run_%02d", path, i);
    end

    // values a model can run on
    if (vs_hold <= 0.0 || r_a <= 0.0 || r_b <= 0.0 || r_z <= 0.0 || r_pass <= 0.0 ||
        t_dead <= 0.0 || i_off_threshold <= 0.0)
      $fatal(1, "sf_model: %s: vs_hold, resistances, t_dead and i_off_threshold must be positive", path);
    if (v_turn_on <= i_off_threshold * r_pass)
      $fatal(1, "sf_model: %s: v_turn_on must lie above the switch drop at turn-off", path);
    if (t_off_delay < 0.0 || i_quiescent < 0.0)
      $fatal(1, "sf_model: %s: t_off_delay and i_quiescent cannot be negative", path);
    if (bridge_v.size() < 20)
      $fatal(1, "sf_model: %s: bridge_iv has %0d points, at least 20 needed", path, bridge_v.size());
    for (i = 1; i < bridge_v.size(); i++)
      if (bridge_v[i] <= bridge_v[i - 1])
        $fatal(1, "sf_model: %s: bridge_iv not sorted by voltage at %g V", path, bridge_v[i]);
    if (bridge_v[0] > 1e-9 || bridge_v[bridge_v.size() - 1] < 2.0 - 1e-9)
      $fatal(1, "sf_model: %s: bridge_iv must span 0 to 2 V", path);
  endtask

  // ---------------------------------------------------------------- plusargs
  initial begin
    string path;
    real   number;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sf_model: no +params=PATH");
    read_parameters(path);
    if ($value$plusargs("source_amplitude=%f", number)) source_amplitude = number;
    if ($value$plusargs("frequency=%f", number))        frequency        = number;
    if ($value$plusargs("cp=%f", number))               cp               = number;
    if ($value$plusargs("rp=%f", number))               rp               = number;
    if ($value$plusargs("cb=%f", number))               cb               = number;
    if ($value$plusargs("inductance=%f", number))       inductance       = number;
    if ($value$plusargs("resistance=%f", number))       resistance       = number;
    if ($value$plusargs("timer_scale=%f", number))      timer_scale      = number;
    if ($value$plusargs("vs=%f", number))               vs_hold          = number;
    if (inductance <= 0.0 || resistance < 0.0 || timer_scale <= 0.0)
      $fatal(1, "sf_model: inductance and timer_scale must be positive, resistance not negative");
    vs = vs_hold;
    ready = 1'b1;
  end

  // ---------------------------------------------------------------- equations
  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real source(input real t);
    return source_amplitude * $sin(2.0 * PI * frequency * (t - source_origin));
  endfunction

  function automatic real width_of(input int timer_code_now, input logic half_now);
    return timer_scale * (half_now ? width_run[timer_code_now] : width_search[timer_code_now]);
  endfunction

  function automatic real loop_sign(input int configuration);
    case (configuration)
      CFG_A:   return 1.0;
      CFG_B:   return -1.0;
      default: return 0.0;
    endcase
  endfunction

  function automatic real switch_resistance(input int configuration);
    case (configuration)
      CFG_A:   return r_a;
      CFG_B:   return r_b;
      default: return r_z;
    endcase
  endfunction

  // The switch drop at the turn-off current, VP - VS when the comparator
  // opens the switch
  function automatic real turn_off_drop();
    return i_off_threshold * r_pass;
  endfunction

  // One step of a flip loop, trapezoidal. Config A puts CB in series with
  // CP aiming VPN at +VB, config B at -VB, config Z shorts the transducer
  // through L; s is +1, -1 and 0. With the loop current i and vc = VPN - s VB
  //   L di/dt   = vc - (R_L + R_switch) i
  //   dvc/dt    = i_in / CP - i / C_loop,   1 / C_loop = 1 / CP + s^2 / CB
  // where i_in is the source less RP's current and any conducting pass
  // switch, held over the step.
  task automatic loop_step(input int configuration, input int conducting, input real t, input real h,
                           inout real v_pn, inout real v_b, inout real i_l, inout real charge);
    real s, r_loop, c_loop, i_pass, i_in, v_loop, a, b, i_next, q;
    s      = loop_sign(configuration);
    r_loop = resistance + switch_resistance(configuration);
    c_loop = 1.0 / (1.0 / cp + s * s / cb);
    i_pass = (conducting == 0) ? 0.0 : (v_pn - conducting * vs) / r_pass;
    i_in   = source(t + 0.5 * h) - v_pn / rp - i_pass;
    v_loop = v_pn - s * v_b;
    a      = h / (2.0 * inductance);
    b      = h / (2.0 * c_loop);
    i_next = (i_l * (1.0 - a * r_loop - a * b) + a * (2.0 * v_loop + h * i_in / cp))
             / (1.0 + a * r_loop + a * b);
    q      = 0.5 * h * (i_l + i_next);
    v_pn   = v_pn + (i_in * h - q) / cp;
    v_b    = v_b + s * q / cb;
    i_l    = i_next;
    charge = charge + conducting * i_pass * h;
  endtask

  // The transducer alone or on a conducting pass switch (+1 to VS from
  // pz_p, -1 from pz_n), solved exactly for the source held over the step:
  //   CP dVPN/dt = i_src - VPN / RP - (VPN - conducting VS) / r_pass
  task automatic hold_step(input int conducting, input real t, input real h,
                           inout real v_pn, inout real charge);
    real g, v_target, v_final, tau, decay;
    g        = (conducting == 0) ? 0.0 : 1.0 / r_pass;
    v_target = conducting * vs;
    v_final  = (source(t + 0.5 * h) + g * v_target) / (1.0 / rp + g);
    tau      = cp / (1.0 / rp + g);
    decay    = $exp(-h / tau);
    charge   = charge + conducting * g * ((v_final - v_target) * h + (v_pn - v_final) * tau * (1.0 - decay));
    v_pn     = v_final + (v_pn - v_final) * decay;
  endtask

  // Sense voltage of the grounded CB switch (sc1 in A, sc2 in B), positive
  // for current still flowing forward. sc1 or sc2 is taken as a third of its
  // loop's switch resistance.
  function automatic logic residual(input int configuration, input real i_l);
    real v_sense;
    v_sense = loop_sign(configuration) * i_l * switch_resistance(configuration) / 3.0;
    return (v_sense + v_res_offset > 0.0);
  endfunction

  function automatic real now();
    return $realtime * NS;
  endfunction

  // ---------------------------------------------------------------- logic
  logic en_sa1, en_sa2, en_sb1, en_sb2, en_sc1, en_sc2;
  logic sense;

  sf_ctrl ctrl (
    .rst_n      (rst_n),
    .tick       (tick),
    .off_p      (off_p),
    .off_n      (off_n),
    .res        (res),
    .vs_cal     (vs_cal),
    .vs_high    (vs_high),
    .code_force (code_force),
    .code_in    (code_in),
    .run        (run),
    .sense      (sense),
    .half       (half),
    .cal_done   (cal_done),
    .code       (code),
    .timer_code (timer_code),
    .en_sa1     (en_sa1),
    .en_sa2     (en_sa2),
    .en_sb1     (en_sb1),
    .en_sb2     (en_sb2),
    .en_sc1     (en_sc1),
    .en_sc2     (en_sc2)
  );

  assign enables = {en_sa1, en_sa2, en_sb1, en_sb2, en_sc1, en_sc2};

  // ---------------------------------------------------------------- rectifier
  // Pass current into VS of the conducting side
  function automatic real pass_current(input int which, input real v_pn);
    return which * (v_pn - which * vs) / r_pass;
  endfunction

  // A side turns on when its terminal passes VS by v_turn_on. Once on, its
  // current falling through i_off_threshold starts the comparator delay,
  // after which the switch opens.
  task automatic comparators(input real t, input real h, input real v_before);
    real i_before, i_after;
    if (side == 0) begin
      if (vpn - vs > v_turn_on)       side = 1;
      else if (-vpn - vs > v_turn_on) side = -1;
    end else if (t_turn_off < 0.0) begin
      i_before = pass_current(side, v_before);
      i_after  = pass_current(side, vpn);
      if (i_before >= i_off_threshold && i_after < i_off_threshold)
        t_turn_off = t + h * (i_before - i_off_threshold) / (i_before - i_after) + t_off_delay;
    end
  endtask

  // ---------------------------------------------------------------- integration
  // From t_last to t with the config, side and timer code latched there.
  task automatic advance(input real t);
    real h, v_before;
    while (t_last < t - EPS) begin
      h = (active == OFF || active == ILLEGAL) ? H_HOLD : H_FLIP;
      if (t - t_last < h) h = t - t_last;
      v_before = vpn;
      if (active == OFF || active == ILLEGAL) hold_step(side, t_last, h, vpn, q_vs);
      else loop_step(active, side, t_last, h, vpn, vb, il, q_vs);
      if (active == CFG_A || active == CFG_B) res = residual(active, il);
      comparators(t_last, h, v_before);
      t_last = t_last + h;
    end
    t_last = t;
  endtask

  // Width of the timer period under way, from its code latched now
  function automatic real timer_width();
    return width_of(code_latched, half_latched);
  endfunction

  // ---------------------------------------------------------------- events
  // Edges due at this instant: the pass switch opening, and the timer's
  // tick. The tick is raised after the state is brought up to date, so that
  // res is what the step left when sf_ctrl samples it.
  task automatic edges(input real t);
    if (t_turn_off >= 0.0 && t >= t_turn_off - EPS) begin
      side       = 0;
      t_turn_off = -1.0;
    end
    off_p = (side == 1);
    off_n = (side == -1);

    if (run !== 1'b1) begin
      tick        = 1'b0;
      t_tick_rise = -1.0;
      t_tick_fall = -1.0;
    end else if (tick && t >= t_tick_fall - EPS) begin
      tick        = 1'b0;
      t_tick_fall = -1.0;
      t_tick_rise = t + timer_width();
    end else if (!tick && t_tick_rise >= 0.0 && t >= t_tick_rise - EPS) begin
      tick        = 1'b1;
      t_tick_rise = -1.0;
      t_tick_fall = t + t_dead;
    end

    if (vs > VS_HIGH_RISE_V)      vs_high = 1'b1;
    else if (vs < VS_HIGH_FALL_V) vs_high = 1'b0;
    vs_cal = (vs > VS_CAL_V);
  endtask

  // Inputs from sf_ctrl held until the next wake. A change of timer code
  // keeps the part of the ramp already charged.
  task automatic latch_inputs(input real t);
    int   code_now;
    logic half_now;
    int   config_now;
    real  remaining;

    if (run === 1'b1 && run_latched == 0) begin
      t_tick_rise = t + width_of(timer_code, half);
      tick        = 1'b0;
    end
    run_latched = (run === 1'b1);

    code_now = timer_code;
    half_now = half;
    if (run_latched && !tick && t_tick_rise >= 0.0 &&
        (code_now != code_latched || half_now != half_latched)) begin
      remaining   = (t_tick_rise - t) / timer_width();
      t_tick_rise = t + remaining * width_of(code_now, half_now);
    end
    code_latched = code_now;
    half_latched = half_now;

    config_now = config_of(enables);
    if (rst_n !== 1'b1 && config_now == ILLEGAL) config_now = OFF;
    if (config_now == ILLEGAL && active != ILLEGAL) begin
      illegal_configs++;
      $display("sf_model: illegal switch set %b at %0.9f s", enables, t);
    end
    // A step that ends with current in L hands it to the clamps to VS:
    // its energy is lost and the transducer keeps its charge.
    if (config_now != active) begin
      flip_record(active, config_now, t);
      if (config_now == OFF || config_now == ILLEGAL) il = 0.0;
      active = config_now;
    end
  endtask

  function automatic real next_event(input real t);
    real next;
    next = t + ((active == OFF || active == ILLEGAL) ? H_HOLD : H_FLIP);
    if (t_turn_off >= 0.0 && t_turn_off < next)   next = t_turn_off;
    if (t_tick_rise >= 0.0 && t_tick_rise < next) next = t_tick_rise;
    if (t_tick_fall >= 0.0 && t_tick_fall < next) next = t_tick_fall;
    if (next < t) next = t;
    return next;
  endfunction

  // ---------------------------------------------------------------- scheduler
  // Wakes at the next edge, after one integration step, or when sf_ctrl
  // changes an output.
  initial begin
    real t;
    real t_next;
    tick    = 1'b0;
    off_p   = 1'b0;
    off_n   = 1'b0;
    res     = 1'b0;
    vs_cal  = 1'b0;
    vs_high = 1'b0;
    wait (ready);
    forever begin
      t = now();
      advance(t);
      edges(t);
      latch_inputs(t);
      t_next = next_event(t);
      fork : waiting
        begin
          #((t_next - t) / NS);
          disable waiting;
        end
        begin
          @(run or timer_code or half or enables);
          disable waiting;
        end
      join
    end
  end

  // ---------------------------------------------------------------- flip record
  // The triple flip under way: the state and timer code when run rose, VPN
  // when the first step started and when the third ended, and the edges and
  // timer code of each step. The search's decision at the end of step one
  // moves the code of steps two and three.
  int   flip_count    = 0;
  int   step_count    = 0;
  int   flip_configs [0:2];
  real  step_start   [0:2];
  real  step_end     [0:2];
  real  run_rise_time = 0.0;
  real  run_rise_vpn  = 0.0;
  real  run_rise_vb   = 0.0;
  int   flip_code     = 0;
  logic flip_half     = 1'b0;
  int   wait_code     = 0;
  logic wait_half     = 1'b0;
  int   step_code    [0:2];
  logic step_half    [0:2];
  real  flip_vpn_before;
  real  flip_vpn_after;
  real  flip_vb_before;
  real  flip_vb_after;
  logic flip_falling;
  event flip_done;

  always @(posedge run) begin
    step_count    = 0;
    run_rise_time = now();
    run_rise_vpn  = vpn;
    run_rise_vb   = vb;
    wait_code     = timer_code;
    wait_half     = half;
  end

  task automatic flip_record(input int from, input int to, input real t);
    if (from == OFF && to != OFF && to != ILLEGAL) begin
      if (step_count == 0) begin
        flip_vpn_before = vpn;
        flip_vb_before  = vb;
        flip_falling    = (to == CFG_A);
        flip_code       = code;
        flip_half       = half;
      end
      if (step_count < 3) begin
        flip_configs[step_count] = to;
        step_start[step_count]   = t;
        step_code[step_count]    = timer_code;
        step_half[step_count]    = half;
      end
    end else if (from != OFF && from != ILLEGAL && to == OFF) begin
      if (step_count < 3) step_end[step_count] = t;
      step_count++;
      if (step_count == 3) begin
        flip_vpn_after = vpn;
        flip_vb_after  = vb;
        flip_count++;
        -> flip_done;
      end
    end
  endtask

  // ---------------------------------------------------------------- set-up
  // A board from rest: the transducer's source starts its positive half
  // now, with VPN, CB and the inductor empty and both pass switches open.
  task automatic restart_board();
    advance(now());
    source_origin = now();
    vpn           = 0.0;
    vb            = 0.0;
    il            = 0.0;
    q_vs          = 0.0;
    side          = 0;
    t_turn_off    = -1.0;
  endtask

  // ---------------------------------------------------------------- flips alone
  // A triple flip as the logic runs it from a turn-off at t: the timer's
  // first period and a dead time, then three steps of the given widths with
  // a dead time between them. The pass switches stay open; peak is the
  // largest |VPN| seen, so that a flip that would drive the rectifier into
  // conduction is known.
  task automatic flip_alone(input bit falling, input real width_wait, input real width_one,
                            input real width_two, input real width_three,
                            input real t, inout real v_pn, inout real v_b,
                            output real v_start, output real peak);
    int  step;
    int  order [0:2];
    real widths [0:2];
    real i_l, q, t_end, h;
    q         = 0.0;
    order[0]  = falling ? CFG_A : CFG_B;
    order[1]  = CFG_Z;
    order[2]  = falling ? CFG_B : CFG_A;
    widths[0] = width_one;
    widths[1] = width_two;
    widths[2] = width_three;
    peak      = magnitude(v_pn);
    t_end     = t + width_wait + t_dead;
    while (t < t_end - EPS) begin
      h = (t_end - t < H_HOLD) ? t_end - t : H_HOLD;
      hold_step(0, t, h, v_pn, q);
      t = t + h;
    end
    v_start = v_pn;
    for (step = 0; step < 3; step++) begin
      i_l   = 0.0;
      t_end = t + widths[step];
      while (t < t_end - EPS) begin
        h = (t_end - t < H_FLIP) ? t_end - t : H_FLIP;
        loop_step(order[step], 0, t, h, v_pn, v_b, i_l, q);
        if (magnitude(v_pn) > peak) peak = magnitude(v_pn);
        t = t + h;
      end
      if (step < 2) begin
        hold_step(0, t, t_dead, v_pn, q);
        t = t + t_dead;
      end
    end
  endtask

  // The same at one code, calibrated or forced
  task automatic flip_at_code(input bit falling, input int flip_code_in, input real t,
                              inout real v_pn, inout real v_b, output real v_start, output real peak);
    real width;
    width = width_of(flip_code_in, 1'b1);
    flip_alone(falling, width, width, width, width, t, v_pn, v_b, v_start, peak);
  endtask

  // CB's change over a falling flip from +v_start and a rising one from
  // -v_start, each at its own current zero of the source
  task automatic pair_drift(input int flip_code_in, input real v_start, input real v_b,
                            output real drift, output real efficiency, output bit clean);
    real v_fall, v_rise, vb_fall, vb_rise, before_fall, before_rise, peak_fall, peak_rise;
    real t_fall, t_rise;
    t_fall  = source_origin + 0.5 / frequency;
    t_rise  = source_origin + 1.0 / frequency;
    v_fall  = v_start;
    v_rise  = -v_start;
    vb_fall = v_b;
    vb_rise = v_b;
    flip_at_code(1'b1, flip_code_in, t_fall, v_fall, vb_fall, before_fall, peak_fall);
    flip_at_code(1'b0, flip_code_in, t_rise, v_rise, vb_rise, before_rise, peak_rise);
    drift      = (vb_fall - v_b) + (vb_rise - v_b);
    efficiency = (v_fall < 0.0) ? 100.0 * -v_fall / before_fall : 0.0;
    if (v_rise <= 0.0)                                efficiency = 0.0;
    else if (100.0 * v_rise / -before_rise < efficiency) efficiency = 100.0 * v_rise / -before_rise;
    clean = (efficiency > 0.0) && peak_fall <= vs + v_turn_on && peak_rise <= vs + v_turn_on;
  endtask

  // CB's balance at a code: the pair drift is linear in VB, so a secant
  // from 0.55 and 0.63 of VS settles in two or three passes. settled is
  // low where no balance lies inside 0 to VS.
  task automatic code_balance(input int flip_code_in, input real v_start,
                              output real v_balance, output real efficiency,
                              output bit clean, output bit settled);
    real vb_one, vb_two, drift_one, drift_two, vb_next;
    int  pass;
    vb_one = 0.55 * vs;
    vb_two = 0.63 * vs;
    pair_drift(flip_code_in, v_start, vb_one, drift_one, efficiency, clean);
    pair_drift(flip_code_in, v_start, vb_two, drift_two, efficiency, clean);
    for (pass = 0; pass < 8 && drift_two != drift_one && magnitude(drift_two) >= 1e-7; pass++) begin
      vb_next   = vb_two - drift_two * (vb_two - vb_one) / (drift_two - drift_one);
      vb_one    = vb_two;
      drift_one = drift_two;
      vb_two    = vb_next;
      pair_drift(flip_code_in, v_start, vb_two, drift_two, efficiency, clean);
    end
    v_balance = vb_two;
    settled   = magnitude(drift_two) < 1e-6 && vb_two > 0.0 && vb_two < vs;
  endtask

  // VPN when the rectifier turns off at the current zero: VS and the pass
  // switch's drop at the comparator threshold.
  function automatic real turn_off_vpn();
    return vs + turn_off_drop();
  endfunction

  // Every code at its own balance; the best clean one
  real sweep_efficiency [0:31];

  task automatic best_code(output int best, output real best_efficiency);
    int  flip_code_in;
    real v_balance, efficiency;
    bit  clean, settled;
    best            = -1;
    best_efficiency = 0.0;
    for (flip_code_in = 0; flip_code_in < 32; flip_code_in++) begin
      code_balance(flip_code_in, turn_off_vpn(), v_balance, efficiency, clean, settled);
      clean = clean && settled;
      sweep_efficiency[flip_code_in] = clean ? efficiency : -1.0;
      if (clean && efficiency > best_efficiency) begin
        best            = flip_code_in;
        best_efficiency = efficiency;
      end
    end
  endtask

  // ---------------------------------------------------------------- reference bridge
  // One diode-connected NMOS from bridge_iv: logarithmic between points
  // where both currents are positive, linear otherwise and past the table.
  task automatic diode(input real v, output real i, output real slope);
    int  lo, hi, mid, last;
    real fraction, log_lo, log_hi;
    last = bridge_v.size() - 1;
    if (v <= bridge_v[0]) begin
      i     = 0.0;
      slope = 0.0;
      return;
    end
    if (v >= bridge_v[last]) begin
      slope = (bridge_i[last] - bridge_i[last - 1]) / (bridge_v[last] - bridge_v[last - 1]);
      i     = bridge_i[last] + slope * (v - bridge_v[last]);
      return;
    end
    lo = 0;
    hi = last;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (bridge_v[mid] <= v) lo = mid;
      else                    hi = mid;
    end
    fraction = (v - bridge_v[lo]) / (bridge_v[hi] - bridge_v[lo]);
    if (bridge_i[lo] > 0.0 && bridge_i[hi] > 0.0) begin
      log_lo = $ln(bridge_i[lo]);
      log_hi = $ln(bridge_i[hi]);
      i      = $exp(log_lo + fraction * (log_hi - log_lo));
      slope  = i * (log_hi - log_lo) / (bridge_v[hi] - bridge_v[lo]);
    end else begin
      slope = (bridge_i[hi] - bridge_i[lo]) / (bridge_v[hi] - bridge_v[lo]);
      i     = bridge_i[lo] + slope * (v - bridge_v[lo]);
    end
    if (i < 0.0) begin
      i     = 0.0;
      slope = 0.0;
    end
  endtask

  // Current out of the transducer into a bridge held at v_hold: two
  // diodes in series share what VPN leaves above v_hold.
  task automatic bridge_current(input real v_pn, input real v_hold, output real i, output real slope);
    real level;
    level = magnitude(v_pn);
    diode(0.5 * (level - v_hold), i, slope);
    slope = 0.5 * slope;
    if (v_pn < 0.0) i = -i;
  endtask

  // Mean power into v_hold over the second cycle from rest, trapezoidal
  // with Newton's method on the diodes. The fastest node is CP on the
  // conducting diodes, near 100 us, and 10 us steps give the power of 2 us
  // steps to 1e-6.
  //   CP dVPN/dt = i_src - VPN / RP - i_bridge(VPN)
  task automatic bridge_power(input real v_hold, output real power);
    real t, h, v, v_next, i_now, slope_now, i_next, slope_next, f, f_slope, charge, t_cycle;
    int  iteration, k, steps;
    h       = 10e-6;
    t_cycle = 1.0 / frequency;
    steps   = $rtoi(2.0 * t_cycle / h + 0.5);
    v       = 0.0;
    charge  = 0.0;
    for (k = 0; k < steps; k++) begin
      t = k * h;
      bridge_current(v, v_hold, i_now, slope_now);
      v_next = v;
      for (iteration = 0; iteration < 4 && (iteration == 0 || magnitude(v_next) > v_hold); iteration++) begin
        bridge_current(v_next, v_hold, i_next, slope_next);
        f = cp * (v_next - v) / h
            - 0.5 * (source_amplitude * $sin(2.0 * PI * frequency * t) - v / rp - i_now)
            - 0.5 * (source_amplitude * $sin(2.0 * PI * frequency * (t + h)) - v_next / rp - i_next);
        f_slope = cp / h + 0.5 / rp + 0.5 * slope_next;
        v_next = v_next - f / f_slope;
      end
      bridge_current(v_next, v_hold, i_next, slope_next);
      if (t >= t_cycle - EPS)
        charge = charge + 0.5 * h * ((i_now < 0.0 ? -i_now : i_now) + (i_next < 0.0 ? -i_next : i_next));
      v = v_next;
    end
    power = v_hold * charge / t_cycle;
  endtask

  // The bridge's best held voltage, by golden section between 0.1 V and
  // the source's open-circuit peak
  task automatic bridge_best(output real v_best, output real power_best);
    real lo, hi, x1, x2, p1, p2, ratio;
    int  pass;
    ratio = 0.5 * ($sqrt(5.0) - 1.0);
    lo = 0.1;
    hi = source_amplitude / (2.0 * PI * frequency * cp);
    x1 = hi - ratio * (hi - lo);
    x2 = lo + ratio * (hi - lo);
    bridge_power(x1, p1);
    bridge_power(x2, p2);
    for (pass = 0; pass < 20; pass++) begin
      if (p1 > p2) begin
        hi = x2;
        x2 = x1;
        p2 = p1;
        x1 = hi - ratio * (hi - lo);
        bridge_power(x1, p1);
      end else begin
        lo = x1;
        x1 = x2;
        p1 = p2;
        x2 = lo + ratio * (hi - lo);
        bridge_power(x2, p2);
      end
    end
    v_best     = (p1 > p2) ? x1 : x2;
    power_best = (p1 > p2) ? p1 : p2;
  endtask

endmodule
