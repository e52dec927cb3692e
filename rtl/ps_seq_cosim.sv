// ngspice d_cosim wrapper of the sequencer, one input vector and one output vector.
module ps_seq_cosim (
  input  logic [4:0] din,   // clk rst_n wake en fire
  output logic [8:0] dout   // a_hi_set a_hi_clr a_lo_set a_lo_clr b_hi_on b_lo_on bias_en ready wake_clear
);

  ps_seq seq (
    .clk      (din[4]),
    .rst_n    (din[3]),
    .wake     (din[2]),
    .en       (din[1]),
    .fire     (din[0]),
    .a_hi_set (dout[8]),
    .a_hi_clr (dout[7]),
    .a_lo_set (dout[6]),
    .a_lo_clr (dout[5]),
    .b_hi_on  (dout[4]),
    .b_lo_on  (dout[3]),
    .bias_en  (dout[2]),
    .ready    (dout[1]),
    .wake_clear(dout[0])
  );

endmodule
