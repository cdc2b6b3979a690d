`timescale 1ns / 1ps

module dasla_cal_reset_tb;

  localparam real PERIOD_NS = 100.0;

  // Power-up state: rst_n, cal_en and comp unknown, clocks low
  logic       rst_n;
  logic       cal_en;
  logic       comp;
  logic       clk_running = 1'b0;
  logic       clk_stopped = 1'b0;
  logic       run_stopped = 1'b0;

  logic [8:0] out_running;   // {cal_done, latch_clk, cal_short, code}
  logic [8:0] out_stopped;

  int checks  = 0;
  int unknown = 0;

  // DESIGNS
  // One copy is clocked from time zero, the other sees no clock edge until
  // after reset is released, so its reset must act as a level.
  dasla_cal running (
    .clk       (clk_running),
    .rst_n     (rst_n),
    .cal_en    (cal_en),
    .comp      (comp),
    .code      (out_running[5:0]),
    .cal_short (out_running[6]),
    .latch_clk (out_running[7]),
    .cal_done  (out_running[8])
  );

  dasla_cal stopped (
    .clk       (clk_stopped),
    .rst_n     (rst_n),
    .cal_en    (cal_en),
    .comp      (comp),
    .code      (out_stopped[5:0]),
    .cal_short (out_stopped[6]),
    .latch_clk (out_stopped[7]),
    .cal_done  (out_stopped[8])
  );

  always #(PERIOD_NS / 2) clk_running = ~clk_running;
  always #(PERIOD_NS / 2) if (run_stopped) clk_stopped = ~clk_stopped;

  // UNKNOWN OUTPUT BITS
  task automatic count_unknown(input string copy, input logic [8:0] outputs, input string when);
    int found = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
    end
    checks++;
    unknown += found;
    $display("check %0d at %0t: %s, %s: outputs %b, %0d unknown", checks, $time, copy, when, outputs, found);
  endtask

  task automatic check_both(input string when);
    count_unknown("clock running", out_running, when);
    count_unknown("clock stopped", out_stopped, when);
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
