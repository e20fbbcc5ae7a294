// -----------------------------------------------------------------------------
// sf_ctrl_shell.v
// sf_ctrl with one input and one output vector
// -----------------------------------------------------------------------------

// d_cosim takes ports in an order of its own, so every pin goes through one
// vector each way. The first node of each vector in the SPICE instance is the
// most significant bit.
module sf_ctrl_shell (
  input  wire [12:0] din,
  output wire [19:0] dout
);

  sf_ctrl u_ctrl (
    .rst_n      (~din[12]),
    .tick       (din[11]),
    .off_p      (din[10]),
    .off_n      (din[9]),
    .res        (din[8]),
    .vs_cal     (din[7]),
    .vs_high    (din[6]),
    .code_force (din[5]),
    .code_in    (din[4:0]),
    .sense      (dout[19]),
    .run        (dout[18]),
    .half       (dout[17]),
    .cal_done   (dout[16]),
    .code       (dout[15:11]),
    .timer_code (dout[10:6]),
    .en_sa1     (dout[5]),
    .en_sa2     (dout[4]),
    .en_sb1     (dout[3]),
    .en_sb2     (dout[2]),
    .en_sc1     (dout[1]),
    .en_sc2     (dout[0])
  );

endmodule
