// logic_tb: stage logic against the model's comparators

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 100.0;
  localparam int CLOCK_LIMIT = 2000;
  localparam int CAL_CLOCKS = 130;
  localparam int CLOCKS_PER_COMPARATOR = 8;
  localparam int TRIM_NONE = 64;

  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             cal_start = 1'b0;
  logic [14:1]      q;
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

  // The model's comparators: its trip points with the trim's sign and a half unit in cal mode.
  // The step is the model's default of 2 mV, inside the 1.3 to 3.2 mV that the model bench and
  // the trim sweep measure over the corners. Offsets are normal with sigma 35 mV, drawn once by
  // numpy's default_rng(17) and typed in below, in the sense that raises the trip point.
  mbark_stage_model stage ();

  real offset_mv[1:14];

  initial begin
    offset_mv[1]  = 38.54;
    offset_mv[2]  = 11.85;
    offset_mv[3]  = -18.90;
    offset_mv[4]  = -44.11;
    offset_mv[5]  = -66.31;
    offset_mv[6]  = 0.65;
    offset_mv[7]  = -28.37;
    offset_mv[8]  = -30.53;
    offset_mv[9]  = -7.77;
    offset_mv[10] = -1.81;
    offset_mv[11] = -79.69;
    offset_mv[12] = 32.38;
    offset_mv[13] = -70.94;
    offset_mv[14] = 65.09;
    // let the model clear its offsets first
    #1;
    for (int k = 1; k <= 14; k++)
      stage.comparator_offset[k] = -offset_mv[k] / 1000.0;
  end

  // differential input, mV
  real vin_mv = 0.0;

  function automatic real threshold_mv(int k);
    return 1000.0 * stage.threshold(k);
  endfunction

  function automatic real step_mv();
    return 1000.0 * stage.trim_step;
  endfunction

  function automatic real trip_mv(int k, logic [6:0] code, bit cal);
    return 1000.0 * stage.trip_at(k, int'(code), cal);
  endfunction

  // Decide at clk fall. The cal mux needs one clock to settle, so a comparator reads its taps
  // only from the second decision after its cal_sel rises, and the signal input before that.
  logic [14:1] decided = '0;
  logic [14:1] tied = '0;

  always @(negedge clk)
    for (int k = 1; k <= 14; k++) begin
      decided[k] <= (cal_sel[k] && tied[k]) ? threshold_mv(k) > trip_mv(k, trim[k], 1'b1)
                                            : vin_mv > trip_mv(k, trim[k], 1'b0);
      tied[k]    <= cal_sel[k];
    end

  // thermometer codes driven in place of the comparators
  logic        drive_q = 1'b0;
  logic [14:1] driven_q = '0;
  assign q = drive_q ? driven_q : decided;

  // clock and clock limit
  int clocks = 0;

  always #(PERIOD / 2) clk = !clk;

  always @(posedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT) begin
      $display("timeout: %0d clocks", clocks);
      $finish(0);
    end
  end

  // check bookkeeping
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok)
      $display("check %s: pass %s", name, detail);
    else begin
      failures++;
      $display("check %s: FAIL %s", name, detail);
    end
  endtask

  // wait for clock rises, then a quarter period
  task automatic step_clocks(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // find the code that the SAR rule gives
  function automatic logic [6:0] reference_trim(int k);
    logic [6:0] code = '0;
    for (int b = 6; b >= 0; b--) begin
      code[b] = 1'b1;
      if (!(threshold_mv(k) > trip_mv(k, code, 1'b1)))
        code[b] = 1'b0;
    end
    return code;
  endfunction

  function automatic bit all_none();
    for (int k = 1; k <= 14; k++)
      if (trim[k] !== 7'(TRIM_NONE))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic string trim_list();
    string text = "";
    for (int k = 1; k <= 14; k++)
      text = {text, $sformatf(" %0d", trim[k])};
    return text;
  endfunction

  // check the reset state
  task automatic check_reset_state(input string label);
    check({label, " trims"}, all_none(), $sformatf("trims%s", trim_list()));
    check({label, " cal_sel"}, cal_sel === '0, $sformatf("cal_sel %b", cal_sel));
    check({label, " cal_done"}, cal_done === 1'b0, $sformatf("cal_done %b", cal_done));
    check({label, " code"}, code === '0, $sformatf("code %b", code));
  endtask

  // Raise cal_start and follow the calibration to cal_done. A second rise after restart_after
  // clocks (0 for none) restarts it, and the order is followed again from comparator 1.
  task automatic calibrate(input string label, input int restart_after, output int taken);
    int  selected[1:14];
    int  last = 0;
    int  order_errors = 0;
    int  done_errors = 0;
    int  restarted = 0;
    bit  scratch = 1'b1;
    bit  finished = 1'b0;
    int  index;

    foreach (selected[k]) selected[k] = 0;
    $display("progress: %s: cal_start rises", label);
    cal_start = 1'b1;
    taken = 0;
    while (!finished && taken < restart_after + CAL_CLOCKS) begin
      step_clocks(1);
      taken++;
      if (taken == 3 || taken == restart_after + 3)
        cal_start = 1'b0;
      if (restart_after > 0 && taken == restart_after) begin
        $display("progress: %s: cal_start rises again at clock %0d", label, taken);
        cal_start = 1'b1;
      end

      // follow the comparator under calibration
      if (!$onehot0(cal_sel))
        order_errors++;
      index = 0;
      for (int k = 1; k <= 14; k++)
        if (cal_sel[k])
          index = k;
      if (index == 1 && last > 1) begin
        restarted++;
        foreach (selected[k]) selected[k] = 0;
      end
      if (index == 1 && last != 1 && !all_none())
        scratch = 1'b0;
      if (index != 0 && index != last && last != 0 && index != last + 1 && index != 1)
        order_errors++;
      if (index != 0) begin
        selected[index]++;
        if (cal_done !== 1'b0)
          done_errors++;
        if (index != last)
          $display("progress: %s: comparator %0d at clock %0d", label, index, taken);
        last = index;
      end
      finished = cal_done === 1'b1 && last == 14;
    end

    for (int k = 1; k <= 14; k++)
      if (selected[k] != CLOCKS_PER_COMPARATOR)
        order_errors++;
    check({label, " cal_done"}, finished, $sformatf("after %0d clocks from the last rise", taken - restart_after));
    check({label, " order"}, order_errors == 0,
          $sformatf("%0d clocks each, one at a time, 1 to 14 (%0d errors)", CLOCKS_PER_COMPARATOR, order_errors));
    check({label, " from scratch"}, scratch, "every trim at 64 when comparator 1 is tied");
    check({label, " cal_done low while calibrating"}, done_errors == 0, $sformatf("%0d clocks high", done_errors));
    if (restart_after > 0)
      check({label, " restart"}, restarted == 1, $sformatf("%0d returns to comparator 1", restarted));
  endtask

  // each trim within half a step of its offset in conversion mode
  task automatic check_trims(input string label);
    real residual;
    for (int k = 1; k <= 14; k++) begin
      residual = trip_mv(k, trim[k], 1'b0) - threshold_mv(k);
      check($sformatf("%s trim %0d", label, k),
            trim[k] === reference_trim(k) && residual <= step_mv() / 2 && residual > -step_mv() / 2,
            $sformatf("offset %0.2f mV, code %0d, left %0.2f mV, step %0.3f mV",
                      offset_mv[k], trim[k], residual, step_mv()));
    end
  endtask

  // cal_sel low and cal_done high after a calibration
  task automatic check_idle_after(input string label, input int count);
    int errors = 0;
    for (int i = 0; i < count; i++) begin
      step_clocks(1);
      if (cal_sel !== '0 || cal_done !== 1'b1)
        errors++;
    end
    check({label, " idle after"}, errors == 0, $sformatf("cal_sel low, cal_done high for %0d clocks (%0d errors)", count, errors));
  endtask

  task automatic check_same_trims(input string label, input logic [14:1][6:0] expected);
    check({label, " same trims"}, trim === expected, $sformatf("trims%s", trim_list()));
  endtask

  logic [14:1][6:0] first_trims;
  logic [14:1][6:0] held_trims;
  int               taken;

  initial begin
    // reset
    $display("progress: reset");
    #(PERIOD / 4) rst_n = 1'b0;
    #(PERIOD / 2);
    check_reset_state("reset");
    step_clocks(2);
    rst_n = 1'b1;

    // stay idle without cal_start
    step_clocks(6);
    check("idle before cal_start", cal_sel === '0 && cal_done === 1'b0 && all_none(),
          $sformatf("cal_sel %b, cal_done %b", cal_sel, cal_done));

    // first calibration
    calibrate("first calibration", 0, taken);
    check_trims("first calibration");
    first_trims = trim;
    check_idle_after("first calibration", 5);

    // thermometer codes driven on q
    $display("progress: conversions from driven thermometer codes");
    held_trims = trim;
    for (int level = 0; level <= 14; level++) begin
      @(negedge clk);
      drive_q = 1'b1;
      driven_q = 14'((1 << level) - 1);
      step_clocks(1);
      check($sformatf("driven code %0d", level), code === 4'(level), $sformatf("q %b, code %0d", driven_q, code));
    end
    drive_q = 1'b0;

    // inputs through the trimmed comparators, mid-way between thresholds
    $display("progress: conversions through the trimmed comparators");
    for (int level = 0; level <= 14; level++) begin
      @(negedge clk);
      vin_mv = (level - 7) * 50.0;
      @(negedge clk);
      step_clocks(1);
      check($sformatf("converted code %0d", level), code === 4'(level),
            $sformatf("vin %0.1f mV, q %b, code %0d", vin_mv, q, code));
    end
    vin_mv = 0.0;
    check("conversions hold the trims", trim === held_trims && cal_sel === '0 && cal_done === 1'b1,
          $sformatf("cal_sel %b, cal_done %b", cal_sel, cal_done));

    // second cal_start
    step_clocks(3);
    calibrate("second calibration", 0, taken);
    check_same_trims("second calibration", first_trims);
    check_idle_after("second calibration", 3);

    // cal_start during a calibration
    step_clocks(3);
    calibrate("restarted calibration", 50, taken);
    check_same_trims("restarted calibration", first_trims);
    check_idle_after("restarted calibration", 3);

    // rst_n low in the middle of a calibration
    step_clocks(3);
    $display("progress: cal_start rises, rst_n falls after 60 clocks");
    cal_start = 1'b1;
    step_clocks(3);
    cal_start = 1'b0;
    step_clocks(57);
    check("calibrating before reset", cal_sel !== '0, $sformatf("cal_sel %b", cal_sel));
    rst_n = 1'b0;
    #1;
    check_reset_state("aborted");
    step_clocks(2);
    check_reset_state("aborted, clocked");
    rst_n = 1'b1;
    step_clocks(6);
    check("idle after abort", cal_sel === '0 && cal_done === 1'b0 && all_none(),
          $sformatf("cal_sel %b, cal_done %b", cal_sel, cal_done));
    calibrate("calibration after abort", 0, taken);
    check_trims("calibration after abort");
    check_idle_after("calibration after abort", 3);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
