// mcs_decoder: merged-capacitor switching selects and stage code

module mcs_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:1] q,
    output logic [8:1]  fb,
    output logic [8:1]  selp,
    output logic [8:1]  seln,
    output logic [8:1]  selcm,
    output logic [3:0]  code
);

  // pad the thermometer: T0 = 1, T15 = 0
  logic [15:0] t;
  assign t = {1'b0, q, 1'b1};

  // select each cap from T8 and two adjacent bits
  for (genvar i = 1; i <= 7; i++) begin : g_cap
    assign fb[i]    = (!t[8] && t[i-1] && !t[i]) || (t[8] && t[i+7] && !t[i+8]);
    assign selcm[i] = (!t[8] && t[i]) || (t[8] && !t[i+7]);
    assign selp[i]  = t[8] && t[i+8];
    assign seln[i]  = !t[8] && !t[i-1];
  end

  // cap 8 is never at common mode
  assign fb[8]    = !t[8] && t[7];
  assign selcm[8] = 1'b0;
  assign selp[8]  = t[8];
  assign seln[8]  = !t[8] && !t[7];

  // count the comparators that are high, apart from the selects
  logic [3:0] level;
  mcs_level_count count (.q(q), .level(level));

  // register the code at clk rise; rst_n clears it at once
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else
      code <= level;

endmodule

// mcs_level_count: number of thermometer bits set

module mcs_level_count (
    input  logic [14:1] q,
    output logic [3:0]  level
);

  always_comb begin
    level = '0;
    for (int k = 1; k <= 14; k++)
      level = level + 4'(q[k]);
  end

endmodule
