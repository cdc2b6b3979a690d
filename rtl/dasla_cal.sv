// Start-up offset search that steps the DASLA trim DAC by successive approximation.
module dasla_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       comp,
  output logic [5:0] code,
  output logic       cal_short,
  output logic       latch_clk,
  output logic       cal_done
);

  localparam logic [5:0] CODE_MID = 6'b100000;

  // cal_short is high for three cycles before the bit 5 trial, which with the
  // synchroniser puts cal_done 14 cycles after cal_en rises.
  localparam int SETTLE_CYCLES  = 3;
  localparam int RELEASE_CYCLES = 2;

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, RELEASE} state_t;

  state_t     state;
  logic [1:0] enable_sync;
  logic       enable_seen;
  logic       start;
  logic [1:0] count;
  logic [5:0] trial;   // one-hot bit under test
  logic       strobe_rise;
  logic       strobe_fall;

  // ENABLE SYNCHRONISER AND EDGE DETECT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= '0;
      enable_seen <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], cal_en};
      enable_seen <= enable_sync[1];
    end
  end

  assign start = enable_sync[1] & ~enable_seen;

  // SEARCH SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      trial     <= CODE_MID;
      code      <= CODE_MID;
      cal_short <= 1'b0;
      cal_done  <= 1'b0;
    end else if (start) begin
      state     <= SETTLE;
      count     <= 2'(SETTLE_CYCLES - 1);
      trial     <= CODE_MID;
      code      <= CODE_MID;
      cal_short <= 1'b1;
      cal_done  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (count == 2'd0) state <= SEARCH;
          else count <= count - 2'd1;
        end

        SEARCH: begin
          code  <= (comp ? code : code & ~trial) | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) begin
            state     <= RELEASE;
            count     <= 2'(RELEASE_CYCLES - 1);
            cal_short <= 1'b0;
          end
        end

        RELEASE: begin
          if (count == 2'd0) begin
            state    <= IDLE;
            cal_done <= 1'b1;
          end else begin
            count <= count - 2'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // LATCH CLOCK
  // The falling-edge flop toggles in the middle of every trial cycle and the
  // rising-edge flop follows it at the next edge, so their XOR is high for the
  // second half of the cycle only. Exactly one XOR input moves at each clock
  // edge, so the pulse cannot glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_rise <= 1'b0;
    else if (state == SEARCH) strobe_rise <= ~strobe_rise;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_fall <= 1'b0;
    else strobe_fall <= strobe_rise;
  end

  assign latch_clk = strobe_rise ^ strobe_fall;

endmodule
