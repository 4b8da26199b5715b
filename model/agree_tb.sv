// Agreement testbench

`timescale 1ns/1ps

module agree_tb;

  mbark_stage_model stage ();

  string  points_path, results_path, line;
  integer points_file, results_file, count, number, level, d, flash, k;
  real    vin, vref, residue;

  initial begin
    // let the model's variables take their defaults first
    #1;

    if (!$value$plusargs("points=%s", points_path))
      $fatal(1, "agree_tb: +points=FILE is required");
    if (!$value$plusargs("results=%s", results_path))
      $fatal(1, "agree_tb: +results=FILE is required");
    points_file = $fopen(points_path, "r");
    if (points_file == 0)
      $fatal(1, "agree_tb: cannot read %s", points_path);
    results_file = $fopen(results_path, "w");
    if (results_file == 0)
      $fatal(1, "agree_tb: cannot write %s", results_path);

    // set the model: the values given, noise-free, ideal flash
    stage.take_settings(1'b0);
    stage.noise_rms = 0.0;

    // amplify each point at its decided level
    count = 0;
    while ($fgets(line, points_file) != 0) begin
      if ($sscanf(line, "%g %g %d", vin, vref, level) != 3)
        $fatal(1, "agree_tb: unparsed line %0d of %s: %s", count + 1, points_path, line);
      if (level < 0 || level > 14)
        $fatal(1, "agree_tb: level %0d outside 0..14 on line %0d", level, count + 1);
      stage.vref = vref;

      // the model's own flash at this input
      stage.decide(vin);
      flash = 0;
      for (k = 1; k <= 14; k = k + 1)
        flash = flash + stage.q[k];

      stage.convert_at(vin, level, d, residue);
      count = count + 1;
      $fdisplay(results_file, "%0d %0d %0d %.9e %0d", count, level, d, residue, flash);
    end

    $fclose(points_file);
    $fclose(results_file);
    $display("agree_tb: %0d points written to %s", count, results_path);
    $finish(0);
  end

endmodule
