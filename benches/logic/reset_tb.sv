// reset_tb: stage logic outputs after reset

`timescale 1ns / 1ps

module reset_tb;

  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             cal_start = 1'b0;
  logic [14:1]      q = '0;
  logic [8:1]       fb, selp, seln, selcm;
  logic [3:0]       code;
  logic [14:1][6:0] trim;
  logic [14:1]      cal_sel;
  logic             cal_done;

  stage_logic dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .cal_start(cal_start),
      .q        (q),
      .fb       (fb),
      .selp     (selp),
      .seln     (seln),
      .selcm    (selcm),
      .code     (code),
      .trim     (trim),
      .cal_sel  (cal_sel),
      .cal_done (cal_done)
  );

  int checks = 0;
  int unknown = 0;

  // count the X and Z bits of one output
  task automatic check_known(input string name, input logic [127:0] value, input int width);
    int count = 0;
    for (int b = 0; b < width; b++)
      if ($isunknown(value[b]))
        count++;
    checks++;
    unknown += count;
    if (count == 0)
      $display("check %s: pass %0d bits known", name, width);
    else
      $display("check %s: FAIL %0d of %0d bits unknown", name, count, width);
  endtask

  // Hold q low and clk low, so that only rst_n can have set the registers.
  initial begin
    $display("progress: rst_n low, clk low, cal_start low, q low");
    #10 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #20;
    $display("progress: rst_n released, no clock edge");

    check_known("fb", 128'(fb), $bits(fb));
    check_known("selp", 128'(selp), $bits(selp));
    check_known("seln", 128'(seln), $bits(seln));
    check_known("selcm", 128'(selcm), $bits(selcm));
    check_known("code", 128'(code), $bits(code));
    check_known("trim", 128'(trim), $bits(trim));
    check_known("cal_sel", 128'(cal_sel), $bits(cal_sel));
    check_known("cal_done", 128'(cal_done), $bits(cal_done));

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
