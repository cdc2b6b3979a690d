`timescale 1ns / 1ps

module dasla_cal_reset_tb;

  localparam real PERIOD_NS = 100.0;

  // Power-up state: rst_n, cal_en and comp unknown, clocks low
  logic       rst_n;
  logic       cal_en;
  logic       comp;
  logic [1:0] clocks = '0;   // {stopped, running}
  logic       run_stopped = 1'b0;

  logic [8:0] outputs [2];   // {cal_done, latch_clk, cal_short, code}

  int checks  = 0;
  int unknown = 0;

  // DESIGNS
  // Copy 0 is clocked from time zero, copy 1 sees no clock edge until after
  // reset is released, so its reset must act as a level.
  for (genvar copy = 0; copy < 2; copy++) begin : copies
    dasla_cal dut (
      .clk       (clocks[copy]),
      .rst_n     (rst_n),
      .cal_en    (cal_en),
      .comp      (comp),
      .code      (outputs[copy][5:0]),
      .cal_short (outputs[copy][6]),
      .latch_clk (outputs[copy][7]),
      .cal_done  (outputs[copy][8])
    );
  end

  always #(PERIOD_NS / 2) clocks[0] = ~clocks[0];
  always #(PERIOD_NS / 2) if (run_stopped) clocks[1] = ~clocks[1];

  // UNKNOWN OUTPUT BITS
  task automatic count_unknown(input string copy, input logic [8:0] bits, input string when);
    int found = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1) found++;
    end
    checks++;
    unknown += found;
    $display("check %0d at %0t: %s, %s: outputs %b, %0d unknown", checks, $time, copy, when, bits, found);
  endtask

  task automatic check_both(input string when);
    count_unknown("clock running", outputs[0], when);
    count_unknown("clock stopped", outputs[1], when);
  endtask

  // SEQUENCE
  // comp stays unknown throughout, as the latch's own state is until its
  // first decision, and the logic must not pass it on while idle.
  initial begin
    #10 rst_n = 1'b0;
    #240 check_both("reset held");

    cal_en = 1'b0;
    #100 check_both("reset held, cal_en low");

    rst_n = 1'b1;
    #20 check_both("reset released");

    run_stopped = 1'b1;
    #(20 * PERIOD_NS) check_both("twenty cycles idle");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
