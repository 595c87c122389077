// Single-vector wrapper of pbs_ctrl for the ngspice d_cosim model.

module pbs_ctrl_cosim (
  input  logic [12:0] din,   // {count[7:0], gain[2:0], rst_n, clk}
  output logic [8:0]  dout   // {step[2:0], fast, sel[4:0]}
);

  pbs_ctrl core (
    .clk   (din[0]),
    .rst_n (din[1]),
    .gain  (din[4:2]),
    .count (din[12:5]),
    .sel   (dout[4:0]),
    .fast  (dout[5]),
    .step  (dout[8:6])
  );

endmodule
