// Single-vector wrapper of pbs_ctrl for the ngspice d_cosim model.

module pbs_ctrl_cosim #(
  parameter logic [2:0] FIRST_TAP = 3'd0
) (
  input  logic [15:0] din,   // {comp, dc, cal, count[7:0], gain[2:0], rst_n, clk}
  output logic [27:0] dout   // {comp_clk, valid[4:0], busy, comp_en, hold, trim_h, trim[7:0], trim_s, step[2:0], fast, sel[4:0]}
);

  pbs_ctrl #(.FIRST_TAP(FIRST_TAP)) core (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .gain    (din[4:2]),
    .count   (din[12:5]),
    .cal     (din[13]),
    .dc      (din[14]),
    .comp    (din[15]),
    .sel     (dout[4:0]),
    .fast    (dout[5]),
    .step    (dout[8:6]),
    .trim_s  (dout[9]),
    .trim    (dout[17:10]),
    .trim_h  (dout[18]),
    .hold    (dout[19]),
    .comp_en (dout[20]),
    .busy    (dout[21]),
    .valid   (dout[26:22]),
    .comp_clk(dout[27])
  );

endmodule
