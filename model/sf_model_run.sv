// -----------------------------------------------------------------------------
// sf_model_run.sv
// Harvest, single-flip and code-sweep runs of the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sf_model_run;

  logic       rst_n;
  logic       code_force = 1'b0;
  logic [4:0] code_in    = 5'd0;
  logic       tick, off_p, off_n, res, vs_cal, vs_high, run, half, cal_done;
  logic [4:0] code, timer_code;
  logic [5:0] enables;

  sf_model model (.*);

  localparam real NS = 1e-9;

  // ---------------------------------------------------------------- flips
  // Five flips calibrate; eight without cal_done is a failed search.
  localparam int CAL_FLIPS_MAX = 8;

  // One half-cycle of the source is 10 ms; a flip must follow within three.
  task automatic wait_flip();
    bit arrived;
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
    if (!arrived) $fatal(1, "sf_model_run: no flip within 30 ms at %0.6f s", model.now());
  endtask

  function automatic real flip_efficiency();
    return 100.0 * model.magnitude(model.flip_vpn_after) / model.magnitude(model.flip_vpn_before);
  endfunction

  // One full cycle from the end of a rising flip to the end of the next:
  // CB's drift, the worse flip, and the power into VS net of the quiescent
  // current.
  task automatic cycle(output real drift, output real efficiency, output real power);
    real t_start, q_start, vb_start, efficiency_fall, efficiency_rise;
    model.advance(model.now());
    t_start  = model.now();
    q_start  = model.q_vs;
    vb_start = model.vb;
    wait_flip();
    if (!model.flip_falling) $fatal(1, "sf_model_run: a rising flip where a falling one was due");
    efficiency_fall = flip_efficiency();
    wait_flip();
    if (model.flip_falling) $fatal(1, "sf_model_run: a falling flip where a rising one was due");
    efficiency_rise = flip_efficiency();
    model.advance(model.now());
    drift      = model.vb - vb_start;
    efficiency = (efficiency_fall < efficiency_rise) ? efficiency_fall : efficiency_rise;
    power      = model.vs * ((model.q_vs - q_start) / (model.now() - t_start) - model.i_quiescent);
  endtask

  // ---------------------------------------------------------------- harvest
  // Calibration from reset with CB empty, then CB set at its balance by a
  // secant over full cycles, then one cycle left alone is measured.
  task automatic harvest();
    int  cal_code;
    int  pass;
    real vb_one, vb_two, drift_one, drift_two, vb_next;
    real efficiency, power, drift, bridge_v, bridge_p;
    bit  clean, settled;

    model.restart_board();
    rst_n = 1'b0;
    #(10e-6 / NS);
    rst_n = 1'b1;
    while (cal_done !== 1'b1) begin
      wait_flip();
      if (model.flip_count >= CAL_FLIPS_MAX && cal_done !== 1'b1)
        $fatal(1, "sf_model_run: calibration not finished after %0d flips", model.flip_count);
    end
    cal_code = code;
    do wait_flip(); while (model.flip_falling);

    model.code_balance(cal_code, model.turn_off_vpn(), vb_one, efficiency, clean, settled);
    if (!settled) $fatal(1, "sf_model_run: no CB balance at code %0d", cal_code);
    vb_two = vb_one + 0.01 * model.vs;
    model.vb = vb_one;
    cycle(drift_one, efficiency, power);
    for (pass = 0; pass < 8; pass++) begin
      model.vb = vb_two;
      cycle(drift_two, efficiency, power);
      if (model.magnitude(drift_two) < 1e-5) break;
      if (drift_two == drift_one) $fatal(1, "sf_model_run: CB drift does not move with VB");
      vb_next   = vb_two - drift_two * (vb_two - vb_one) / (drift_two - drift_one);
      vb_one    = vb_two;
      drift_one = drift_two;
      vb_two    = vb_next;
    end
    if (model.magnitude(drift_two) >= 1e-5)
      $fatal(1, "sf_model_run: CB drifts %g V a cycle after eight passes", drift_two);

    cycle(drift, efficiency, power);
    model.bridge_best(bridge_v, bridge_p);

    $display("cal_code = %0d", cal_code);
    $display("flip_eff_pct = %.3f", efficiency);
    $display("cb_balance_v = %.4f", vb_two);
    $display("power_uw = %.3f", 1e6 * power);
    $display("bridge_power_uw = %.3f", 1e6 * bridge_p);
    $display("power_ratio = %.4f", power / bridge_p);
  endtask

  // ---------------------------------------------------------------- one flip
  task automatic flip();
    int  flip_code;
    real vb_set, v_pn, v_before, peak, efficiency;
    bit  clean, settled;
    if (!$value$plusargs("code=%d", flip_code)) $fatal(1, "sf_model_run: +mode=flip needs +code=N");
    if (flip_code < 0 || flip_code > 31) $fatal(1, "sf_model_run: code %0d outside 0 to 31", flip_code);
    if (!$value$plusargs("vb=%f", vb_set)) begin
      model.code_balance(flip_code, model.turn_off_vpn(), vb_set, efficiency, clean, settled);
      if (!settled) $fatal(1, "sf_model_run: no CB balance at code %0d", flip_code);
    end
    v_pn = model.turn_off_vpn();
    model.flip_at_code(1'b1, flip_code, model.source_origin + 0.5 / model.frequency,
                       v_pn, vb_set, v_before, peak);
    $display("flip_eff_pct = %.3f", 100.0 * model.magnitude(v_pn) / model.magnitude(v_before));
    $display("vpn_after_v = %.4f", v_pn);
  endtask

  // ---------------------------------------------------------------- code sweep
  // Every code at its own balance; a code whose flip keeps VPN's sign or
  // would drive the rectifier into conduction is left out.
  task automatic sweep();
    int  best;
    real best_efficiency;
    model.best_code(best, best_efficiency);
    if (best < 0) $fatal(1, "sf_model_run: no code flips cleanly");
    for (int k = 0; k < 32; k++)
      if (model.sweep_efficiency[k] >= 0.0)
        $display("eff_c%02d_pct = %.3f", k, model.sweep_efficiency[k]);
    $display("best_code = %0d", best);
    $display("best_eff_pct = %.3f", best_efficiency);
  endtask

  // ---------------------------------------------------------------- main
  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode)) mode = "harvest";
    wait (model.ready === 1'b1);
    if      (mode == "harvest") harvest();
    else if (mode == "flip")    flip();
    else if (mode == "sweep")   sweep();
    else $fatal(1, "sf_model_run: no mode '%s'", mode);
    $finish(0);
  end

endmodule
