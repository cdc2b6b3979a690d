// Single-vector wrapper of dasla_cal for ngspice d_cosim.
module dasla_cal_cosim (
  input  logic [3:0] din,    // {comp, cal_en, rst_n, clk}
  output logic [8:0] dout    // {cal_done, latch_clk, cal_short, code[5:0]}
);

  // RESET AS A LEVEL
  // The Verilated core acts on its asynchronous reset only at a falling edge,
  // and an input that is low from time zero gives none. Its rst_n therefore
  // starts high and follows din[1] from the first evaluation, so a reset held
  // low from the start reaches every flop without a clock edge.
  logic reset_n = 1'b1;

  always @* reset_n = din[1];

  // CORE
  // The vlnggen build lists ports in the order Verilator chooses, so the cell
  // takes one input vector and one output vector. d_cosim maps the first node
  // of each list to the most significant bit.
  dasla_cal logic_core (
    .clk       (din[0]),
    .rst_n     (reset_n),
    .cal_en    (din[2]),
    .comp      (din[3]),
    .code      (dout[5:0]),
    .cal_short (dout[6]),
    .latch_clk (dout[7]),
    .cal_done  (dout[8])
  );

endmodule
