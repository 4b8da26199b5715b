// cal_engine: comparator offset trim search

module cal_engine (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             cal_start,
    input  logic [14:1]      q,
    output logic [14:1][6:0] trim,
    output logic [14:1]      cal_sel,
    output logic             cal_done
);

  localparam logic [6:0] TRIM_NONE = 7'd64;
  localparam logic [6:0] TRIM_MSB  = 7'b1000000;

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH} state_t;

  state_t      state;
  logic [6:0]  trial;
  logic [2:0]  start_sync;
  logic        start;
  logic        decision;

  // synchronise cal_start and find its rise
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      start_sync <= '0;
    else
      start_sync <= {start_sync[1:0], cal_start};

  assign start = start_sync[1] && !start_sync[2];

  // decision of the comparator under calibration
  assign decision = |(q & cal_sel);

  // Every trim starts a calibration at 64, which is code 0 with the MSB on trial, so the
  // settling clock of each comparator already holds its first trial code.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      trial    <= '0;
      cal_sel  <= '0;
      cal_done <= 1'b0;
      trim     <= {14{TRIM_NONE}};
    end else if (start) begin
      state    <= SETTLE;
      trial    <= TRIM_MSB;
      cal_sel  <= 14'd1;
      cal_done <= 1'b0;
      trim     <= {14{TRIM_NONE}};
    end else begin
      case (state)
        SETTLE:
          state <= SEARCH;

        SEARCH: begin
          // keep the bit on q = 1, clear it on q = 0, try the next one
          for (int k = 1; k <= 14; k++)
            if (cal_sel[k])
              trim[k] <= (decision ? trim[k] : trim[k] & ~trial) | (trial >> 1);
          trial <= trial >> 1;

          // move to the next comparator after the LSB
          if (trial[0]) begin
            trial <= TRIM_MSB;
            if (cal_sel[14]) begin
              state    <= IDLE;
              cal_sel  <= '0;
              cal_done <= 1'b1;
            end else begin
              state   <= SETTLE;
              cal_sel <= cal_sel << 1;
            end
          end
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
