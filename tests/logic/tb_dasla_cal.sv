`timescale 1ns / 1ps

module tb_dasla_cal;

  localparam real PERIOD_NS    = 100.0;
  localparam int  CAL_CYCLES   = 14;
  localparam int  LIMIT_CYCLES = 20;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       cal_en = 1'b0;
  logic       comp   = 1'b0;
  logic [5:0] code;
  logic       cal_short;
  logic       latch_clk;
  logic       cal_done;

  real offset_code = 32.0;   // code at which the output crosses zero
  int  passed      = 0;
  int  failed      = 0;
  int  strobes     = 0;

  dasla_cal dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // BEHAVIOURAL LATCH
  // The output is positive while the code is below offset_code + 0.5, the
  // half-LSB shift of the extra DAC unit. At exact balance the SR latch keeps
  // its previous value.
  always @(posedge latch_clk) begin
    if (real'(code) < offset_code + 0.5) comp <= #1 1'b1;
    else if (real'(code) > offset_code + 0.5) comp <= #1 1'b0;
  end

  // CHECKS
  task automatic check(input logic condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // latch_clk may only be high in the second half of a trial cycle
  always @(posedge latch_clk) begin
    strobes++;
    if (clk) check(1'b0, "latch_clk rose while clk is high");
    if (!cal_short) check(1'b0, "latch_clk rose outside cal_short");
  end

  always @(posedge clk) begin
    #1;
    if (latch_clk) check(1'b0, "latch_clk still high after a rising edge");
  end

  always @(latch_clk or cal_done) begin
    if (latch_clk && cal_done) check(1'b0, "latch_clk high while cal_done is high");
  end

  // SEARCH
  // cal_en rises just after a rising edge, so the start is due at the third
  // edge and cal_done at edge CAL_CYCLES. A restart begins inside a search, so
  // cal_short is already high before the start edge.
  function automatic int nearest_low(input real offset);
    int value = int'($ceil(offset - 0.5));
    return value < 0 ? 0 : (value > 63 ? 63 : value);
  endfunction

  function automatic int nearest_high(input real offset);
    int value = int'($floor(offset + 0.5));
    return value < 0 ? 0 : (value > 63 ? 63 : value);
  endfunction

  task automatic search(input real offset, input string name, input bit restart = 1'b0);
    int  done_edge = 0;
    int  low       = nearest_low(offset);
    int  high      = nearest_high(offset);
    real start_time;

    offset_code = offset;
    @(posedge clk);
    #1 cal_en = 1'b1;
    start_time = $realtime;

    for (int edges = 1; edges <= 3 * CAL_CYCLES && done_edge == 0; edges++) begin
      @(posedge clk);
      #2;
      if (edges < 3 && !restart) begin
        check(!cal_short, $sformatf("%s: cal_short high before the start edge", name));
      end else if (edges == 3) begin
        check(cal_short && !cal_done && code == 6'b100000,
              $sformatf("%s: third edge gives cal_short %b, cal_done %b, code %b",
                        name, cal_short, cal_done, code));
        strobes = 0;
      end else if (edges > 3 && cal_done) begin
        done_edge = edges;
      end
    end

    check(done_edge == CAL_CYCLES,
          $sformatf("%s: cal_done after %0d edges, expected %0d", name, done_edge, CAL_CYCLES));
    check(done_edge != 0 && done_edge <= LIMIT_CYCLES && $realtime - start_time <= 2000.0,
          $sformatf("%s: cal_done later than 2 us", name));
    check(!cal_short, $sformatf("%s: cal_short still high with cal_done", name));
    check(strobes == 6, $sformatf("%s: %0d latch_clk pulses, expected 6", name, strobes));
    check(int'(code) >= low && int'(code) <= high,
          $sformatf("%s: offset %.2f ended on %0d, expected %0d to %0d", name, offset, code, low, high));

    @(posedge clk);
    #1 cal_en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  task automatic check_reset_values(input string when);
    check(code == 6'b100000 && !cal_short && !latch_clk && !cal_done,
          $sformatf("reset values %s: code %b, cal_short %b, latch_clk %b, cal_done %b",
                    when, code, cal_short, latch_clk, cal_done));
  endtask

  // SEQUENCE
  initial begin
    int held_code;

    // Reset values
    $timeformat(-9, 0, " ns", 0);
    #5 rst_n = 1'b0;
    #5 check_reset_values("before the first clock");
    repeat (3) @(posedge clk);
    #1 check_reset_values("with clocks");
    #20 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check_reset_values("after release");

    // Ordinary searches, half-LSB boundaries and end codes
    search(41.2, "offset 41.2");
    search(17.49, "offset 17.49");
    search(17.51, "offset 17.51");
    search(31.5, "boundary 31.5");
    search(32.5, "boundary 32.5");
    search(0.5, "boundary 0.5");
    search(62.5, "boundary 62.5");
    search(0.0, "end code 0");
    search(-6.0, "below range");
    search(63.0, "end code 63");
    search(70.0, "above range");

    // Code held with cal_en low
    held_code = int'(code);
    repeat (30) @(posedge clk);
    #1 check(int'(code) == held_code && cal_done && !cal_short, "code held after cal_en falls");

    // Second enable without reset starts from 100000
    search(5.0, "first enable at 5");
    search(33.5, "second enable at 33.5");
    check(code != 6'd31, "second enable did not end on 31");

    // New enable edge in the middle of a search
    offset_code = 50.2;
    @(posedge clk);
    #1 cal_en = 1'b1;
    repeat (3) @(posedge clk);
    #1 cal_en = 1'b0;
    @(posedge clk);
    search(50.2, "restart during a search", 1'b1);

    // cal_en held high through a reset in the middle of a search
    offset_code = 22.7;
    @(posedge clk);
    #1 cal_en = 1'b1;
    repeat (7) @(posedge clk);
    #30 rst_n = 1'b0;
    #1 check_reset_values("during a search");
    repeat (3) @(posedge clk);
    #1 check_reset_values("held with cal_en high");
    #20 rst_n = 1'b1;
    repeat (CAL_CYCLES - 1) @(posedge clk);
    #2 check(!cal_done, "search after reset with cal_en high finished early");
    @(posedge clk);
    #2 check(cal_done && code == 6'd23, $sformatf("search after reset with cal_en high ended on %0d", code));

    // No new search while cal_en stays high
    strobes = 0;
    repeat (30) @(posedge clk);
    #1 check(cal_done && code == 6'd23 && strobes == 0, "no search while cal_en stays high");
    cal_en = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
