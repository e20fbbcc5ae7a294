// -----------------------------------------------------------------------------
// sf_ctrl_reset_tb.sv
// Reset test of sf_ctrl: no unknown output after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sf_ctrl_reset_tb;

  logic       rst_n = 1'b1;
  logic       tick = 1'b0;
  logic       off_p = 1'b1;
  logic       off_n = 1'b1;
  logic       res = 1'b0;
  logic       vs_cal = 1'b0;
  logic       vs_high = 1'b0;
  logic       code_force = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic       run, sense, half, cal_done;
  logic [4:0] code, timer_code;
  logic       en_sa1, en_sa2, en_sb1, en_sb2, en_sc1, en_sc2;

  sf_ctrl dut (.*);

  // Every register starts unknown in Icarus; reset alone must define the
  // outputs, with the clocks still.
  logic [24:0] outputs;
  assign outputs = {run, sense, half, cal_done, code, timer_code,
                    en_sa1, en_sa2, en_sb1, en_sb2, en_sc1, en_sc2};

  int unknown;

  initial begin
    #100;
    rst_n = 1'b0;
    #100;
    unknown = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    rst_n = 1'b1;
    #100;
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
