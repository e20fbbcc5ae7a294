// -----------------------------------------------------------------------------
// sf_ctrl.sv
// Flip sequencer and start-up timing calibration
// -----------------------------------------------------------------------------

module sf_ctrl #(
  parameter int BLANK_TICKS = 10
) (
  input  logic       rst_n,
  input  logic       tick,
  input  logic       off_p,
  input  logic       off_n,
  input  logic       res,
  input  logic       vs_cal,
  input  logic       vs_high,
  input  logic       code_force,
  input  logic [4:0] code_in,
  output logic       run,
  output logic       sense,
  output logic       half,
  output logic       cal_done,
  output logic [4:0] code,
  output logic [4:0] timer_code,
  output logic       en_sa1,
  output logic       en_sa2,
  output logic       en_sb1,
  output logic       en_sb2,
  output logic       en_sc1,
  output logic       en_sc2
);

  // ---------------------------------------------------------------- states
  typedef enum logic [2:0] {
    IDLE  = 3'd0,
    STEP1 = 3'd1,
    STEPZ = 3'd2,
    STEP3 = 3'd3,
    BLANK = 3'd4
  } state_t;

  state_t     state;
  logic       falling;
  logic [5:0] blank_count;
  logic [5:0] switches;

  // ---------------------------------------------------------------- arming
  // A turn-on edge (off rising) asks for one timer period at code 0. At its
  // tick the side is qualified if its switch still conducts, and only a
  // qualified side's turn-off edge (off falling) may request a flip. A turn-on
  // glitch shorter than the period therefore arms nothing.
  //
  // Each edge toggles a flag that the sequencer acknowledges by copying it
  // back. A turn-off edge that arrives while a flip, its blanking or a
  // qualification is under way is dropped.
  //
  // A side that already conducts when reset releases has had its turn-on
  // edge inside reset. Until the first tick it asks for qualification as if
  // that edge had come, because at low VS on a small CS the POR can fall and
  // rise inside one half-cycle, and no flip would ever follow.
  logic toggle_p, toggle_n;
  logic ack_p, ack_n;
  logic req_p, req_n;
  logic on_toggle_p, on_toggle_n;
  logic on_ack_p, on_ack_n;
  logic on_req_p, on_req_n;
  logic armed_p, armed_n;
  logic fresh;
  logic qualify;
  logic busy;

  assign req_p    = toggle_p ^ ack_p;
  assign req_n    = toggle_n ^ ack_n;
  assign on_req_p = (on_toggle_p ^ on_ack_p) | (fresh & off_p);
  assign on_req_n = (on_toggle_n ^ on_ack_n) | (fresh & off_n);
  assign qualify  = (state == IDLE) && !req_p && !req_n && (on_req_p || on_req_n);
  assign busy     = req_p | req_n | on_req_p | on_req_n | (state != IDLE);
  assign run      = busy;

  always_ff @(posedge off_p or negedge rst_n) begin
    if (!rst_n) on_toggle_p <= 1'b0;
    else        on_toggle_p <= ~on_ack_p;
  end

  always_ff @(posedge off_n or negedge rst_n) begin
    if (!rst_n) on_toggle_n <= 1'b0;
    else        on_toggle_n <= ~on_ack_n;
  end

  always_ff @(negedge off_p or negedge rst_n) begin
    if (!rst_n)                              toggle_p <= 1'b0;
    else if (!busy && !vs_high && armed_p)   toggle_p <= ~ack_p;
  end

  always_ff @(negedge off_n or negedge rst_n) begin
    if (!rst_n)                              toggle_n <= 1'b0;
    else if (!busy && !vs_high && armed_n)   toggle_n <= ~ack_n;
  end

  // ---------------------------------------------------------------- calibration state
  logic [4:0] sar_code;
  logic [4:0] sar_bit;
  logic       cal_active;
  logic       cal_started_low;
  logic       recal_used;
  logic       recal_now;

  // A search that began below vs_cal is run once more when VS has risen.
  assign recal_now = !code_force && cal_started_low && vs_cal && !recal_used;

  // ---------------------------------------------------------------- switch sets
  // Config A aims VPN at +VB, B at -VB, Z at 0. A falling flip runs A, Z, B
  // and a rising one B, Z, A. Bits are sa1 sa2 sb1 sb2 sc1 sc2.
  localparam logic [5:0] CONFIG_A   = 6'b101010;
  localparam logic [5:0] CONFIG_B   = 6'b011001;
  localparam logic [5:0] CONFIG_Z   = 6'b100100;
  localparam logic [5:0] CONFIG_OFF = 6'b000000;

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge tick or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      fresh           <= 1'b1;
      falling         <= 1'b1;
      blank_count     <= '0;
      switches        <= CONFIG_OFF;
      ack_p           <= 1'b0;
      ack_n           <= 1'b0;
      on_ack_p        <= 1'b0;
      on_ack_n        <= 1'b0;
      armed_p         <= 1'b0;
      armed_n         <= 1'b0;
      sar_code        <= 5'b10000;
      sar_bit         <= 5'b10000;
      cal_active      <= 1'b1;
      cal_started_low <= 1'b0;
      recal_used      <= 1'b0;
    end else begin
      fresh <= 1'b0;
      case (state)
        IDLE: if (req_p || req_n) begin
          state    <= STEP1;
          falling  <= req_p;
          switches <= req_p ? CONFIG_A : CONFIG_B;
          if (recal_now) begin
            sar_code        <= 5'b10000;
            sar_bit         <= 5'b10000;
            cal_active      <= 1'b1;
            cal_started_low <= 1'b0;
            recal_used      <= 1'b1;
          end else if (cal_active && sar_bit == 5'b10000) begin
            cal_started_low <= !vs_cal;
          end
        end else if (on_req_p || on_req_n) begin
          if (on_req_p) begin
            armed_p  <= off_p;
            on_ack_p <= on_toggle_p;
          end
          if (on_req_n) begin
            armed_n  <= off_n;
            on_ack_n <= on_toggle_n;
          end
        end

        // One decision a flip, at the end of its first step, where the
        // inductor current started from zero. res high is current still
        // flowing forward: the step was early and the code must come down.
        STEP1: begin
          state    <= STEPZ;
          switches <= CONFIG_Z;
          if (cal_active && !code_force) begin
            sar_code <= (res ? (sar_code & ~sar_bit) : sar_code) | (sar_bit >> 1);
            sar_bit  <= sar_bit >> 1;
            if (sar_bit == 5'b00001) cal_active <= 1'b0;
          end
        end

        STEPZ: begin
          state    <= STEP3;
          switches <= falling ? CONFIG_B : CONFIG_A;
        end

        STEP3: begin
          state       <= BLANK;
          blank_count <= '0;
          switches    <= CONFIG_OFF;
        end

        BLANK: begin
          if (blank_count == 6'(BLANK_TICKS - 1)) begin
            state <= IDLE;
            ack_p   <= toggle_p;
            ack_n   <= toggle_n;
            armed_p <= 1'b0;
            armed_n <= 1'b0;
          end
          blank_count <= blank_count + 6'd1;
        end

        default: begin
          state    <= IDLE;
          switches <= CONFIG_OFF;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------- code and half-unit cell
  // The half-unit cell is off while searching so that the search settles
  // on the nearest code rather than the next longer one.
  assign code     = code_force ? code_in : sar_code;
  assign half     = code_force || !cal_active;
  assign cal_done = !cal_active;

  // The residual comparator is biased only while its decision is due: the
  // wait before a search flip's first step, and that step.
  assign sense = !code_force && (cal_active || recal_now) &&
                 ((state == IDLE && (req_p || req_n)) || state == STEP1);

  // Blanking and qualification run the timer at code 0, its longest period,
  // so that ten periods give at least 100 us whatever the flip code.
  assign timer_code = (state == BLANK || qualify) ? 5'd0 : code;

  // ---------------------------------------------------------------- switch enables
  // tick high is the dead time between steps. Each enable is one register
  // gated by tick alone, with no decode behind the gate. The registers change
  // on the edge that closes it, a race that the flow times. Reset clears the
  // registers.
  assign {en_sa1, en_sa2, en_sb1, en_sb2, en_sc1, en_sc2} = tick ? CONFIG_OFF : switches;

endmodule
