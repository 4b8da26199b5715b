// Model testbench

`timescale 1ns/1ps

module model_tb;

  mbark_stage_model stage ();
  mbark_backend_model backend ();

  string  codes_path, stage_path, name;
  integer codes_file, stage_file;
  integer points, cycles, level, index, i, d, code, found;
  real    start, stop, amplitude, rate, phase, vin, slope, residue, value;

  initial begin
    // let the model's variables take their defaults first
    #1;

    if (!$value$plusargs("codes=%s", codes_path)) begin
      $fatal(1, "model_tb: +codes=FILE is required");
    end
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) begin
      $fatal(1, "model_tb: cannot write %s", codes_path);
    end
    stage_file = 0;
    if ($value$plusargs("stage=%s", stage_path)) begin
      stage_file = $fopen(stage_path, "w");
      if (stage_file == 0) begin
        $fatal(1, "model_tb: cannot write %s", stage_path);
      end
    end

    // set the model
    stage.take_settings(1'b0);
    for (i = 1; i <= 8; i = i + 1) begin
      $sformat(name, "cap_p%0d=%%g", i);
      if ($value$plusargs(name, value))
        stage.cap_error_p[i] = value;
      $sformat(name, "cap_n%0d=%%g", i);
      if ($value$plusargs(name, value))
        stage.cap_error_n[i] = value;
    end
    for (i = 1; i <= 14; i = i + 1) begin
      $sformat(name, "offset%0d=%%g", i);
      if ($value$plusargs(name, value))
        stage.comparator_offset[i] = value;
      $sformat(name, "trim%0d=%%d", i);
      if ($value$plusargs(name, index))
        stage.trim[i] = index;
    end

    // pick the input
    points = 1024;
    start = -stage.vref;
    stop = stage.vref;
    amplitude = 0.0;
    cycles = 0;
    level = -1;
    found = $value$plusargs("points=%d", points);
    found = $value$plusargs("level=%d", level);
    stage.take("start", start, 1'b0);
    stage.take("stop", stop, 1'b0);
    stage.take("amplitude", amplitude, 1'b0);
    found = $value$plusargs("cycles=%d", cycles);

    // a sine moves at its own slope when the sample rate is given; a ramp is held
    rate = 0.0;
    stage.take("sample_rate", rate, 1'b0);
    if (amplitude > 0.0 && cycles > 0)
      $display("model_tb: sine of %g V, %0d cycles in %0d points", amplitude, cycles, points);
    else
      $display("model_tb: ramp from %g V to %g V in %0d points", start, stop, points);

    // convert
    for (index = 0; index < points; index = index + 1) begin
      slope = 0.0;
      if (amplitude > 0.0 && cycles > 0) begin
        phase = 2.0 * 3.14159265358979 * cycles * index / points;
        vin = amplitude * $sin(phase);
        slope = amplitude * 2.0 * 3.14159265358979 * cycles * rate / points * $cos(phase);
      end else
        vin = start + (stop - start) * index / (points - 1);
      if (level >= 0)
        stage.convert_at(vin, level, d, residue);
      else
        stage.convert_moving(vin, slope, d, residue);
      code = backend.correct(d, backend.quantise(residue, stage.vref));
      $fdisplay(codes_file, "%0d", code);
      if (stage_file != 0)
        $fdisplay(stage_file, "%.9e %0d %.9e", vin, d, residue);
      if ((index + 1) % 65536 == 0)
        $display("model_tb: %0d conversions", index + 1);
    end

    $fclose(codes_file);
    if (stage_file != 0)
      $fclose(stage_file);
    $display("model_tb: %0d conversions written to %s", points, codes_path);
    $finish(0);
  end

endmodule
