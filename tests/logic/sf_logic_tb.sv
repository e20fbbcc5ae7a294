// -----------------------------------------------------------------------------
// sf_logic_tb.sv
// Sequencer and calibration of sf_ctrl against the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sf_logic_tb;

  logic       rst_n;
  logic       code_force = 1'b0;
  logic [4:0] code_in    = 5'd0;
  logic       tick, off_p, off_n, res, vs_cal, vs_high, run, half, cal_done;
  logic [4:0] code, timer_code;
  logic [5:0] enables;

  sf_model model (.*);

  localparam real NS = 1e-9;

  // Timer edges fall on the 1 ps grid, so widths agree to 2 ps, and a span
  // of many periods to 1 ps an edge. VPN from the event-driven run and from
  // the same flip alone agree to 1 mV.
  localparam real TIME_TOLERANCE = 2e-12;
  localparam real EDGE_ROUNDING  = 1e-12;
  localparam real VOLT_TOLERANCE = 1e-3;

  localparam logic [5:0] SET_A = 6'b101010;
  localparam logic [5:0] SET_B = 6'b011001;
  localparam logic [5:0] SET_Z = 6'b100100;

  // ---------------------------------------------------------------- bookkeeping
  int failures = 0;
  int errors   = 0;

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      errors++;
      $display("  check failed: %s", what);
    end
  endtask

  task automatic close_case(input string name);
    if (errors == 0) begin
      $display("case %s: pass", name);
    end else begin
      failures++;
      $display("case %s: FAIL (%0d checks failed)", name, errors);
    end
    errors = 0;
  endtask

  function automatic real now();
    return $realtime * NS;
  endfunction

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic bit near(input real a, input real b, input real tolerance);
    return magnitude(a - b) <= tolerance;
  endfunction

  // ---------------------------------------------------------------- overlap monitor
  // Every change of switch set passes through all-off, for at least the
  // timer's dead time between two steps.
  logic [5:0] last_set = 6'b0;
  real        last_off_time = 0.0;

  always @(enables) begin
    if (rst_n !== 1'b1) begin
      last_set = 6'b0;
    end else if (!$isunknown(enables)) begin
      if (enables != 6'b0 && enables != SET_A && enables != SET_B && enables != SET_Z) begin
        errors++;
        $display("  check failed: illegal switch set %b at %0.9f s", enables, now());
      end else if (enables != 6'b0 && last_set != 6'b0) begin
        errors++;
        $display("  check failed: %b to %b with no dead time at %0.9f s", last_set, enables, now());
      end else if (enables != 6'b0 && model.step_count > 0 && run === 1'b1 &&
                   now() - last_off_time < model.t_dead - TIME_TOLERANCE) begin
        errors++;
        $display("  check failed: dead time of %0.3g s at %0.9f s", now() - last_off_time, now());
      end
      if (enables == 6'b0 && last_set != 6'b0) last_off_time = now();
      last_set = enables;
    end
  end

  // ---------------------------------------------------------------- board and waits
  task automatic start_board(input real inductance, input real resistance, input real vs);
    model.inductance = inductance;
    model.resistance = resistance;
    model.vs         = vs;
    rst_n = 1'b0;
    model.restart_board();
    #(10e-6 / NS);
    rst_n = 1'b1;
  endtask

  // A flip must follow within three half-cycles of the source.
  task automatic wait_flip(output bit arrived);
    arrived = 1'b0;
    fork : waiting
      begin
        @(model.flip_done);
        arrived = 1'b1;
        disable waiting;
      end
      begin
        #(30e-3 / NS);
        disable waiting;
      end
    join
    check($sformatf("a flip within 30 ms of %0.6f s", now() - 30e-3), arrived);
  endtask

  task automatic wait_run_low(output real t_low);
    fork : waiting
      begin
        wait (run === 1'b0);
        disable waiting;
      end
      begin
        #(2e-3 / NS);
        disable waiting;
      end
    join
    t_low = now();
    check("run low within 2 ms", run === 1'b0);
  endtask

  // Waits for the given switch set, or gives up after 30 ms.
  task automatic wait_set(input logic [5:0] set, output bit arrived);
    arrived = 1'b0;
    fork : waiting
      begin
        wait (enables === set);
        arrived = 1'b1;
        disable waiting;
      end
      begin
        #(30e-3 / NS);
        disable waiting;
      end
    join
    check($sformatf("switch set %b within 30 ms", set), arrived);
  endtask

  // ---------------------------------------------------------------- flip checks
  // The last flip against what the model gives: config order, step widths
  // and dead times from the timer's table at each step's code, the timer's
  // first period before step one, and VPN and CB as the same flip run alone
  // from the state at turn-off.
  task automatic check_flip(input bit falling);
    real wait_width, v_pn, v_b, v_start, peak;
    real widths [0:2];
    int  first, last;
    first      = falling ? 1 : 2;
    last       = falling ? 2 : 1;
    wait_width = model.width_of(model.wait_code, model.wait_half);
    for (int k = 0; k < 3; k++) widths[k] = model.width_of(model.step_code[k], model.step_half[k]);

    check($sformatf("%s flip", falling ? "falling" : "rising"), model.flip_falling == falling);
    check($sformatf("configs %0d %0d %0d, expected %0d 3 %0d", model.flip_configs[0],
                    model.flip_configs[1], model.flip_configs[2], first, last),
          model.flip_configs[0] == first && model.flip_configs[1] == 3 && model.flip_configs[2] == last);
    check($sformatf("timer's first period before step one: %0.6g s", model.step_start[0] - model.run_rise_time),
          near(model.step_start[0] - model.run_rise_time, wait_width + model.t_dead, TIME_TOLERANCE));
    for (int k = 0; k < 3; k++) begin
      check($sformatf("step %0d width %0.6g s, expected %0.6g s", k + 1,
                      model.step_end[k] - model.step_start[k], widths[k]),
            near(model.step_end[k] - model.step_start[k], widths[k], TIME_TOLERANCE));
      if (k > 0)
        check($sformatf("dead time before step %0d: %0.4g s", k + 1, model.step_start[k] - model.step_end[k - 1]),
              near(model.step_start[k] - model.step_end[k - 1], model.t_dead, TIME_TOLERANCE));
    end

    v_pn = model.run_rise_vpn;
    v_b  = model.run_rise_vb;
    model.flip_alone(falling, wait_width, widths[0], widths[1], widths[2], model.run_rise_time,
                     v_pn, v_b, v_start, peak);
    check($sformatf("VPN before %0.4f V, the model alone %0.4f V", model.flip_vpn_before, v_start),
          near(model.flip_vpn_before, v_start, VOLT_TOLERANCE));
    check($sformatf("VPN after %0.4f V, the model alone %0.4f V", model.flip_vpn_after, v_pn),
          near(model.flip_vpn_after, v_pn, VOLT_TOLERANCE));
    check($sformatf("CB after %0.4f V, the model alone %0.4f V", model.flip_vb_after, v_b),
          near(model.flip_vb_after, v_b, VOLT_TOLERANCE));
  endtask

  // Blanking: ten timer periods at code 0 from the end of step three
  task automatic check_blanking();
    real t_low, expected;
    wait_run_low(t_low);
    expected = model.step_end[2] + 10.0 * (model.t_dead + model.width_of(0, model.step_half[2]));
    check($sformatf("blanking ends at %0.12f s, expected %0.12f s", t_low, expected),
          near(t_low, expected, 20.0 * EDGE_ROUNDING));
  endtask

  // ---------------------------------------------------------------- calibration
  // From reset at the given board; the search must settle in five flips
  // within one code of the model's best code.
  task automatic calibrate(input real inductance, input real resistance, input int best,
                           output int settled_code);
    bit arrived;
    int flips;
    code_force = 1'b0;
    start_board(inductance, resistance, 4.0);
    check("search starts at 10000 with half off", code == 5'b10000 && half === 1'b0 && cal_done === 1'b0);
    flips = 0;
    arrived = 1'b1;
    while (cal_done !== 1'b1 && flips < 8 && arrived) begin
      wait_flip(arrived);
      if (flips == 0 && arrived)
        check($sformatf("first search flip at code %0d, half %b", model.flip_code, model.flip_half),
              model.flip_code == 16 && model.flip_half == 1'b0);
      flips++;
    end
    settled_code = code;
    check($sformatf("search done in %0d flips, expected 5", flips), cal_done === 1'b1 && flips == 5);
    check($sformatf("code %0d against the best code %0d", settled_code, best),
          settled_code >= best - 1 && settled_code <= best + 1);
    check("half on after the search", half === 1'b1);
  endtask

  // ---------------------------------------------------------------- cases
  int  best_33, best_47, best_500;
  real best_efficiency;
  int  settled_code, first_code, count_before;
  bit  arrived;
  real t_edge, t_low, t_glitch, width_0;

  initial begin
    wait (model.ready === 1'b1);

    // best codes of the model
    model.vs = 4.0;
    model.inductance = 33e-6;
    model.resistance = 6.0;
    model.best_code(best_33, best_efficiency);
    model.inductance = 47e-6;
    model.resistance = 10.0;
    model.best_code(best_47, best_efficiency);
    model.inductance = 500e-6;
    model.resistance = 25.0;
    model.best_code(best_500, best_efficiency);
    $display("best codes of the model: %0d at 33 uH, %0d at 47 uH, %0d at 500 uH",
             best_33, best_47, best_500);

    // falling flip
    code_force = 1'b1;
    code_in    = best_47[4:0];
    start_board(47e-6, 10.0, 4.0);
    wait_flip(arrived);
    if (arrived) begin
      check_flip(1'b1);
      check($sformatf("VPN turns sign, %0.3f to %0.3f V", model.flip_vpn_before, model.flip_vpn_after),
            model.flip_vpn_before > 0.0 && model.flip_vpn_after < 0.0);
      check("forced code, half on", code == best_47 && half === 1'b1 && model.flip_code == best_47);
      check_blanking();
    end
    check("no illegal switch set in the model", model.illegal_configs == 0);
    close_case("falling_flip");

    // rising flip
    wait_flip(arrived);
    if (arrived) begin
      check_flip(1'b0);
      check($sformatf("VPN turns sign, %0.3f to %0.3f V", model.flip_vpn_before, model.flip_vpn_after),
            model.flip_vpn_before < 0.0 && model.flip_vpn_after > 0.0);
      check_blanking();
    end
    close_case("rising_flip");

    // A turn-on and turn-off of the other side inside the flip, and of the
    // same side in its blanking, are dropped; the next flip is the rising
    // one at the source's next turn-off.
    wait_set(SET_Z, arrived);
    count_before = model.flip_count;
    force model.ctrl.off_n = 1'b1;
    #(0.5e-6 / NS);
    release model.ctrl.off_n;
    wait (enables === 6'b0);
    #(20e-6 / NS);
    check("the second edge lands in blanking", run === 1'b1 && enables === 6'b0);
    force model.ctrl.off_p = 1'b1;
    #(0.5e-6 / NS);
    release model.ctrl.off_p;
    check("the flip under way completes", model.flip_count == count_before + 1);
    check_flip(1'b1);
    t_edge = model.step_end[2];
    wait_flip(arrived);
    if (arrived) begin
      check("next flip is the rising one", model.flip_count == count_before + 2 && !model.flip_falling);
      check($sformatf("next flip %0.6f s after the last", model.run_rise_time - t_edge),
            model.run_rise_time - t_edge > 5e-3);
      check_flip(1'b0);
    end
    close_case("spurious_edge");

    // vs_high: a turn-off edge arms nothing while VS is above the flag
    model.vs = 5.3;
    #(2e-6 / NS);
    check("vs_high set at VS 5.3 V", vs_high === 1'b1);
    count_before = model.flip_count;
    wait (off_p === 1'b1);
    wait (off_p === 1'b0);
    t_edge = now();
    #(3e-3 / NS);
    check($sformatf("no flip in 3 ms after the turn-off at %0.6f s", t_edge), model.flip_count == count_before);
    model.vs = 4.0;
    #(2e-6 / NS);
    check("vs_high clear at VS 4.0 V", vs_high === 1'b0);
    wait_flip(arrived);
    if (arrived) begin
      check("flips resume, falling", model.flip_falling && model.flip_count == count_before + 1);
      check_flip(1'b1);
    end
    close_case("vs_high");

    // code_force: each flip runs code_in's widths, and the search stays at
    // 10000 until it is released
    code_in = 5'(best_47 + 4);
    wait_flip(arrived);
    if (arrived) begin
      check($sformatf("flip at code %0d", model.flip_code), model.flip_code == best_47 + 4 && code == best_47 + 4);
      check_flip(1'b0);
    end
    code_in = 5'(best_47 - 4);
    wait_flip(arrived);
    if (arrived) begin
      check($sformatf("flip at code %0d", model.flip_code), model.flip_code == best_47 - 4);
      check_flip(1'b1);
    end
    wait_run_low(t_low);
    code_force = 1'b0;
    #1;
    check($sformatf("released: code %0d half %b, expected 16 and 0", code, half),
          code == 5'b10000 && half === 1'b0 && cal_done === 1'b0);
    wait_flip(arrived);
    if (arrived) begin
      check("first search flip at 10000, half off", model.flip_code == 16 && model.flip_half == 1'b0);
      check_flip(1'b0);
    end
    close_case("code_force");

    // reset inside step Z of the second search flip
    code_force = 1'b0;
    start_board(47e-6, 10.0, 4.0);
    wait_flip(arrived);
    wait_set(SET_Z, arrived);
    #(1e-6 / NS);
    rst_n = 1'b0;
    #1;
    check($sformatf("switches off at once, enables %b", enables), enables === 6'b0);
    check("run low in reset", run === 1'b0);
    check($sformatf("code %0d, half %b back to 10000 and off", code, half), code === 5'b10000 && half === 1'b0);
    check("cal_done low", cal_done === 1'b0);
    check($sformatf("inductor current dropped, %g A", model.il), model.il == 0.0);
    #(10e-6 / NS);
    rst_n = 1'b1;
    #(100e-6 / NS);
    check("stays idle after reset", run === 1'b0 && enables === 6'b0);
    count_before = model.flip_count;
    arrived = 1'b1;
    while (cal_done !== 1'b1 && model.flip_count - count_before < 8 && arrived) wait_flip(arrived);
    check($sformatf("search from 10000 again, done in %0d flips", model.flip_count - count_before),
          cal_done === 1'b1 && model.flip_count - count_before == 5);
    check($sformatf("code %0d against the best code %0d", code, best_47), code >= best_47 - 1 && code <= best_47 + 1);
    close_case("reset_mid_flip");

    // calibration from reset at each inductor of the specification
    calibrate(33e-6, 6.0, best_33, settled_code);
    close_case("calibration_33u");
    calibrate(47e-6, 10.0, best_47, settled_code);
    close_case("calibration_47u");
    calibrate(500e-6, 25.0, best_500, settled_code);
    close_case("calibration_500u");

    // A search that began below vs_cal runs once more when VS rises, and
    // never a third time.
    code_force = 1'b0;
    start_board(47e-6, 10.0, 2.5);
    check("vs_cal low at VS 2.5 V", vs_cal === 1'b0);
    count_before = model.flip_count;
    arrived = 1'b1;
    while (cal_done !== 1'b1 && model.flip_count - count_before < 8 && arrived) wait_flip(arrived);
    first_code = code;
    check($sformatf("first search done in %0d flips", model.flip_count - count_before),
          cal_done === 1'b1 && model.flip_count - count_before == 5);
    model.vs = 4.0;
    #(2e-6 / NS);
    check("vs_cal high at VS 4.0 V", vs_cal === 1'b1);
    count_before = model.flip_count;
    wait_flip(arrived);
    if (arrived)
      check($sformatf("search restarted: flip at code %0d, half %b", model.flip_code, model.flip_half),
            model.flip_code == 16 && model.flip_half == 1'b0);
    while (cal_done !== 1'b1 && model.flip_count - count_before < 8 && arrived) wait_flip(arrived);
    check($sformatf("second search done in %0d flips", model.flip_count - count_before),
          cal_done === 1'b1 && model.flip_count - count_before == 5);
    check($sformatf("second search gives %0d against the best code %0d (first gave %0d)", code, best_47, first_code),
          code >= best_47 - 1 && code <= best_47 + 1);
    settled_code = code;
    model.vs = 2.5;
    repeat (2) wait_flip(arrived);
    model.vs = 4.0;
    repeat (2) wait_flip(arrived);
    check($sformatf("no third search: code %0d, cal_done %b", code, cal_done),
          cal_done === 1'b1 && code == settled_code && model.flip_half == 1'b1);
    close_case("recalibration");

    // A turn-on shorter than one timer period: the logic runs one period
    // at code 0 to qualify it, finds the switch off, and arms nothing.
    code_force = 1'b1;
    code_in    = best_47[4:0];
    start_board(47e-6, 10.0, 4.0);
    wait_flip(arrived);
    wait_run_low(t_low);
    #(0.5e-3 / NS);
    width_0  = model.width_of(0, half);
    t_glitch = now();
    count_before = model.flip_count;
    force model.ctrl.off_p = 1'b1;
    #(0.25 * width_0 / NS);
    release model.ctrl.off_p;
    wait_run_low(t_low);
    check($sformatf("one qualifying period of %0.6g s, expected %0.6g s", t_low - t_glitch, width_0),
          near(t_low - t_glitch, width_0, TIME_TOLERANCE));
    wait_flip(arrived);
    if (arrived) begin
      check("next flip is the natural rising one", model.flip_count == count_before + 1 && !model.flip_falling);
      check("no step before the natural turn-off", model.step_start[0] - t_glitch > 1e-3);
    end
    wait_run_low(t_low);
    #(0.5e-3 / NS);
    t_glitch = now();
    count_before = model.flip_count;
    force model.ctrl.off_n = 1'b1;
    #(0.25 * width_0 / NS);
    release model.ctrl.off_n;
    wait_run_low(t_low);
    check($sformatf("one qualifying period of %0.6g s on the N side", t_low - t_glitch),
          near(t_low - t_glitch, width_0, TIME_TOLERANCE));
    wait_flip(arrived);
    if (arrived) begin
      check("next flip is the natural falling one", model.flip_count == count_before + 1 && model.flip_falling);
      check("no step before the natural turn-off", model.step_start[0] - t_glitch > 1e-3);
    end
    close_case("turn_on_glitch");

    // Reset released while the P side conducts: the side counts as turned
    // on, so this half-cycle's turn-off still gives its falling flip.
    code_force = 1'b1;
    code_in    = best_47[4:0];
    start_board(47e-6, 10.0, 4.0);
    wait_flip(arrived);
    wait_run_low(t_low);
    wait (off_p === 1'b1);
    #(0.5e-3 / NS);
    rst_n = 1'b0;
    #(10e-6 / NS);
    check("P side conducts at release", off_p === 1'b1);
    rst_n = 1'b1;
    t_edge = now();
    count_before = model.flip_count;
    wait_flip(arrived);
    if (arrived) begin
      check($sformatf("falling flip in the same half-cycle, %0.6f s after release", model.step_start[0] - t_edge),
            model.flip_count == count_before + 1 && model.flip_falling && model.step_start[0] - t_edge < 10e-3);
      check_flip(1'b1);
    end
    close_case("reset_while_conducting");

    check("no illegal switch set in the model", model.illegal_configs == 0);
    close_case("model_switch_sets");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
