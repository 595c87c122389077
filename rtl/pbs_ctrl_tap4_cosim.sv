// Single-vector wrapper of pbs_ctrl searching tap 4 alone, for the mismatch benches of the search.

module pbs_ctrl_tap4_cosim (
  input  logic [15:0] din,
  output logic [27:0] dout
);

  pbs_ctrl_cosim #(.FIRST_TAP(3'd4)) wrapper (
    .din  (din),
    .dout (dout)
  );

endmodule
