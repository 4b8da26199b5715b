// calibration_cosim: the calibration engine's ports for d_cosim

// d_cosim steps Icarus in the simulator's time: without a timescale Icarus counts seconds, and
// every edge of a 100 ns clock falls on time 0
`timescale 1ps / 1ps

// Icarus's d_cosim bridge passes no port wider than 32 bits (a 33-bit port reads all zeros), so
// each trim word is a port of its own. Nodes are listed MSB first, ports in this order.
module calibration_cosim (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         cal_start,
    input  wire  [14:1] q,
    output wire         cal_done,
    output wire  [14:1] cal_sel,
    output wire  [6:0]  trim14,
    output wire  [6:0]  trim13,
    output wire  [6:0]  trim12,
    output wire  [6:0]  trim11,
    output wire  [6:0]  trim10,
    output wire  [6:0]  trim9,
    output wire  [6:0]  trim8,
    output wire  [6:0]  trim7,
    output wire  [6:0]  trim6,
    output wire  [6:0]  trim5,
    output wire  [6:0]  trim4,
    output wire  [6:0]  trim3,
    output wire  [6:0]  trim2,
    output wire  [6:0]  trim1
);

  cal_engine engine (
      .clk      (clk),
      .rst_n    (rst_n),
      .cal_start(cal_start),
      .q        (q),
      .trim     ({trim14, trim13, trim12, trim11, trim10, trim9, trim8,
                  trim7, trim6, trim5, trim4, trim3, trim2, trim1}),
      .cal_sel  (cal_sel),
      .cal_done (cal_done)
  );

endmodule
