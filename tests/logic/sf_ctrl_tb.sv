// -----------------------------------------------------------------------------
// sf_ctrl_tb.sv
// Sequence, overlap and calibration test of sf_ctrl
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sf_ctrl_tb;

  logic       rst_n = 1'b1;
  logic       tick = 1'b0;
  logic       off_p = 1'b0;
  logic       off_n = 1'b0;
  logic       res = 1'b0;
  logic       vs_cal = 1'b1;
  logic       vs_high = 1'b0;
  logic       code_force = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic       run, sense, half, cal_done;
  logic [4:0] code;
  logic [4:0] timer_code;
  logic       en_sa1, en_sa2, en_sb1, en_sb2, en_sc1, en_sc2;

  sf_ctrl dut (.*);

  // ---------------------------------------------------------------- bookkeeping
  int passed = 0;
  int failed = 0;
  int errors = 0;

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      errors++;
      $display("  error: %s", what);
    end
  endtask

  task automatic close_case(input string name);
    if (errors == 0) begin
      passed++;
      $display("case %s: pass", name);
    end else begin
      failed++;
      $display("case %s: FAIL (%0d errors)", name, errors);
    end
    errors = 0;
  endtask

  // ---------------------------------------------------------------- timer model
  // tick follows the relaxation oscillator: one period a step, 100 ns high,
  // restarting from zero each time run rises.
  localparam real PERIOD_NS = 4000.0;
  localparam real TICK_NS   = 100.0;

  initial forever begin
    wait (run === 1'b1);
    fork : oscillator
      forever begin
        #(PERIOD_NS - TICK_NS);
        tick = 1'b1;
        #(TICK_NS);
        tick = 1'b0;
      end
      wait (run !== 1'b1);
    join_any
    disable oscillator;
    tick = 1'b0;
  end

  // ---------------------------------------------------------------- residual model
  // The search trial with the half-unit cell off acts as code - 0.5. A step
  // shorter than ideal (code above ideal) leaves current flowing: res high.
  real ideal_code = 10.0;

  always @(code, half) begin
    res = (real'(code) + (half ? 0.5 : 0.0) - 0.5 > ideal_code + 0.0) ? 1'b1 : 1'b0;
  end

  // ---------------------------------------------------------------- overlap monitor
  localparam int CFG_OFF = 0;
  localparam int CFG_A   = 1;
  localparam int CFG_B   = 2;
  localparam int CFG_Z   = 3;
  localparam int CFG_BAD = 4;

  function automatic string config_name(input int c);
    case (c)
      CFG_OFF: return "off";
      CFG_A:   return "A";
      CFG_B:   return "B";
      CFG_Z:   return "Z";
      default: return "bad";
    endcase
  endfunction

  function automatic int decode(input logic [5:0] en);
    case (en)
      6'b000000: return CFG_OFF;
      6'b101010: return CFG_A;
      6'b011001: return CFG_B;
      6'b100100: return CFG_Z;
      default:   return CFG_BAD;
    endcase
  endfunction

  logic [5:0] enables;
  assign enables = {en_sa1, en_sa2, en_sb1, en_sb2, en_sc1, en_sc2};

  int seen[$];
  int last_config = CFG_OFF;
  int now_config;

  always @(enables) begin
    now_config = decode(enables);
    if (now_config == CFG_BAD) begin
      errors++;
      $display("  error: illegal switch set %b at %0t", enables, $time);
    end else if (now_config != CFG_OFF && last_config != CFG_OFF) begin
      errors++;
      $display("  error: %s to %s with no dead time at %0t",
               config_name(last_config), config_name(now_config), $time);
    end
    if (now_config != CFG_OFF) seen.push_back(now_config);
    last_config = now_config;
  end

  // ---------------------------------------------------------------- stimulus helpers
  task automatic do_reset();
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    #1000;
  endtask

  // A half-cycle of conduction: off rises at turn-on and falls at turn-off.
  localparam real CONDUCT_NS = 3.0 * PERIOD_NS;

  task automatic conduct_p(input real hold_ns);
    off_p = 1'b1;
    #(hold_ns);
    off_p = 1'b0;
    #1;
  endtask

  task automatic conduct_n(input real hold_ns);
    off_n = 1'b1;
    #(hold_ns);
    off_n = 1'b0;
    #1;
  endtask

  task automatic edge_p();
    conduct_p(CONDUCT_NS);
  endtask

  task automatic edge_n();
    conduct_n(CONDUCT_NS);
  endtask

  task automatic wait_idle();
    int guard = 0;
    while (run === 1'b1 && guard < 100000) begin
      #100;
      guard++;
    end
    check("run returns low", run === 1'b0);
  endtask

  function automatic string sequence_text();
    string s = "";
    foreach (seen[i]) s = {s, config_name(seen[i]), " "};
    return s;
  endfunction

  // ---------------------------------------------------------------- cases
  real     flip_start;
  real     blank_ns;
  int      flips;
  int      crossings;
  real     ideal_list[4] = '{1.96, 10.4, 23.2, 30.6};

  initial begin
    // falling flip
    code_force = 1'b1;
    code_in    = 5'd12;
    do_reset();
    seen.delete();
    edge_p();
    check("run rises on off_p", run === 1'b1);
    flip_start = $realtime;
    check("timer runs the flip code", timer_code == code);
    wait (en_sa2 === 1'b1);
    wait (en_sa2 === 1'b0);
    #(2.0 * PERIOD_NS);
    check("blanking at code 0", timer_code == 5'd0 && code == 5'd12);
    wait (run === 1'b0);
    blank_ns = $realtime - flip_start;
    check($sformatf("sequence A Z B, got %s", sequence_text()),
          seen.size() == 3 && seen[0] == CFG_A && seen[1] == CFG_Z && seen[2] == CFG_B);
    check($sformatf("wait, three steps and ten blanking periods, run lasted %0.0f ns", blank_ns),
          blank_ns > 13.0 * PERIOD_NS && blank_ns < 15.0 * PERIOD_NS);
    check("forced code out", code == 5'd12 && half === 1'b1);
    close_case("falling_flip");

    // rising flip
    seen.delete();
    edge_n();
    wait_idle();
    check($sformatf("sequence B Z A, got %s", sequence_text()),
          seen.size() == 3 && seen[0] == CFG_B && seen[1] == CFG_Z && seen[2] == CFG_A);
    close_case("rising_flip");

    // spurious edge of the other side during blanking
    seen.delete();
    edge_p();
    wait (en_sa2 === 1'b1);
    wait (en_sa2 === 1'b0);
    #(3.0 * PERIOD_NS);
    check("edge lands inside blanking", run === 1'b1);
    edge_n();
    wait_idle();
    #(20.0 * PERIOD_NS);
    check("no flip from a blanked edge", run === 1'b0);
    check($sformatf("one flip A Z B, got %s", sequence_text()),
          seen.size() == 3 && seen[0] == CFG_A && seen[2] == CFG_B);
    close_case("spurious_edge");

    // vs_high blocks arming
    seen.delete();
    vs_high = 1'b1;
    edge_p();
    #(5.0 * PERIOD_NS);
    check("no flip with vs_high", run === 1'b0 && seen.size() == 0);
    vs_high = 1'b0;
    close_case("vs_high_inhibit");

    // reset in the middle of a flip
    seen.delete();
    edge_p();
    wait (en_sb2 === 1'b1);
    #1000;
    rst_n = 1'b0;
    #1;
    check("switches off at once", enables == 6'b0);
    check("run low in reset", run === 1'b0);
    #1000;
    rst_n = 1'b1;
    #(3.0 * PERIOD_NS);
    check("stays idle after reset", run === 1'b0 && enables == 6'b0);
    close_case("reset_mid_flip");

    // a turn-on glitch shorter than one period arms nothing
    seen.delete();
    conduct_p(0.25 * PERIOD_NS);
    #(20.0 * PERIOD_NS);
    check("no flip from a turn-on glitch", run === 1'b0 && seen.size() == 0);
    conduct_n(0.25 * PERIOD_NS);
    #(20.0 * PERIOD_NS);
    check("no flip from an N-side glitch", run === 1'b0 && seen.size() == 0);
    close_case("turn_on_glitch");

    // chatter at turn-on, then long conduction: one flip at the real turn-off
    seen.delete();
    conduct_p(0.1 * PERIOD_NS);
    #(0.1 * PERIOD_NS);
    conduct_p(0.1 * PERIOD_NS);
    #(0.1 * PERIOD_NS);
    off_p = 1'b1;
    #(50.0 * PERIOD_NS);
    check("no flip while conducting", seen.size() == 0 && run === 1'b0);
    off_p = 1'b0;
    #1;
    check("turn-off requests a flip", run === 1'b1);
    wait_idle();
    check($sformatf("one flip A Z B after long conduction, got %s", sequence_text()),
          seen.size() == 3 && seen[0] == CFG_A && seen[1] == CFG_Z && seen[2] == CFG_B);
    close_case("turn_on_chatter");

    // code_force holds the code and keeps the search still
    code_in = 5'd27;
    #10;
    check("code_in passes", code == 5'd27 && half === 1'b1);
    seen.delete();
    edge_p();
    wait_idle();
    check("code unchanged by a flip", code == 5'd27);
    close_case("code_force");

    // calibration rounds to the nearest code, one decision a flip
    code_force = 1'b0;
    foreach (ideal_list[k]) begin
      ideal_code = ideal_list[k];
      do_reset();
      check("search starts at 10000 with half off", code == 5'b10000 && half === 1'b0);
      flips = 0;
      crossings = 0;
      while (!cal_done && flips < 10) begin
        if (flips % 2 == 0) edge_p(); else edge_n();
        crossings++;
        wait_idle();
        flips++;
      end
      check($sformatf("ideal %0.2f gives %0d, expected %0d", ideal_code, code, $rtoi(ideal_code + 0.5)),
            code == $rtoi(ideal_code + 0.5));
      check($sformatf("settled in %0d crossings", crossings), cal_done && crossings <= 8);
      check("half on after search", half === 1'b1);
    end
    close_case("calibration_rounding");

    // a search that began below vs_cal runs once more when VS rises
    ideal_code = 5.2;
    vs_cal = 1'b0;
    do_reset();
    for (int i = 0; i < 5; i++) begin
      if (i % 2 == 0) edge_p(); else edge_n();
      wait_idle();
    end
    check("search done below vs_cal", cal_done);
    ideal_code = 20.3;
    vs_cal = 1'b1;
    edge_p();
    wait_idle();
    check("search restarted", !cal_done);
    for (int i = 0; i < 4; i++) begin
      if (i % 2 == 0) edge_n(); else edge_p();
      wait_idle();
    end
    check($sformatf("second search gives %0d", code), cal_done && code == 5'd20);
    ideal_code = 3.0;
    for (int i = 0; i < 6; i++) begin
      if (i % 2 == 0) edge_n(); else edge_p();
      wait_idle();
    end
    check("no third search", cal_done && code == 5'd20);
    close_case("recalibration");

    $display("logic_failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
