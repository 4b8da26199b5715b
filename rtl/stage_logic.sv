// stage_logic: decoder and calibration engine

module stage_logic (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             cal_start,
    input  logic [14:1]      q,
    output logic [8:1]       fb,
    output logic [8:1]       selp,
    output logic [8:1]       seln,
    output logic [8:1]       selcm,
    output logic [3:0]       code,
    output logic [14:1][6:0] trim,
    output logic [14:1]      cal_sel,
    output logic             cal_done
);

  mcs_decoder decoder (
      .clk  (clk),
      .rst_n(rst_n),
      .q    (q),
      .fb   (fb),
      .selp (selp),
      .seln (seln),
      .selcm(selcm),
      .code (code)
  );

  cal_engine engine (
      .clk      (clk),
      .rst_n    (rst_n),
      .cal_start(cal_start),
      .q        (q),
      .trim     (trim),
      .cal_sel  (cal_sel),
      .cal_done (cal_done)
  );

endmodule
