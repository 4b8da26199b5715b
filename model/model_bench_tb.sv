// Model bench: capacitor draws, ramp and sine

`timescale 1ns/1ps

module model_bench_tb;

  mbark_stage_model stage ();
  mbark_backend_model backend ();

  localparam integer CAPS = 8;
  localparam integer COMPARATORS = 14;
  localparam integer CODES = 1024;

  string  draws_path, ramp_path, sine_path, plain_path;
  integer draws_file, ramp_file, sine_file, plain_file;
  integer ramp_points, ramp_overdrive, sine_points, sine_cycles, draws, draw, seed, fields, index, i, d, code;
  real    noise_rms, amplitude, rate, start, stop, ramp_slope, phase, vin, slope, residue, value;
  real    tau0, tau1, tau2;
  integer hits [0:CODES-1];

  // read one real field of a draw's line
  task automatic field(output real target);
    integer count;
    count = $fscanf(draws_file, "%g", target);
    if (count != 1)
      $fatal(1, "model_bench_tb: draw %0d: a field is missing or garbled", draws + 1);
  endtask

  // one draw's sine, its codes on one line of file
  task automatic convert_sine(input integer file);
    $fwrite(file, "%0d", draw);
    for (index = 0; index < sine_points; index = index + 1) begin
      phase = 2.0 * 3.14159265358979 * sine_cycles * index / sine_points;
      vin = amplitude * $sin(phase);
      slope = amplitude * 2.0 * 3.14159265358979 * sine_cycles * rate / sine_points * $cos(phase);
      stage.convert_moving(vin, slope, d, residue);
      $fwrite(file, " %0d", backend.correct(d, backend.quantise(residue, stage.vref)));
    end
    $fwrite(file, "\n");
  endtask

  initial begin
    // let the model's variables take their defaults first
    #1;

    if (!$value$plusargs("draws=%s", draws_path) || !$value$plusargs("ramp=%s", ramp_path)
        || !$value$plusargs("sine=%s", sine_path))
      $fatal(1, "model_bench_tb: +draws=, +ramp= and +sine= are required");
    if (!$value$plusargs("ramp_points=%d", ramp_points) || !$value$plusargs("sine_points=%d", sine_points)
        || !$value$plusargs("sine_cycles=%d", sine_cycles))
      $fatal(1, "model_bench_tb: +ramp_points=, +sine_points= and +sine_cycles= are required");

    // set the model from the block runs
    stage.take_settings(1'b1);
    noise_rms = stage.noise_rms;
    tau0 = stage.sampling_tau0;
    tau1 = stage.sampling_tau1;
    tau2 = stage.sampling_tau2;
    amplitude = 0.0;
    stage.take("amplitude", amplitude, 1'b1);
    rate = 0.0;
    stage.take("sample_rate", rate, 1'b1);

    draws_file = $fopen(draws_path, "r");
    ramp_file = $fopen(ramp_path, "w");
    sine_file = $fopen(sine_path, "w");
    if (draws_file == 0 || ramp_file == 0 || sine_file == 0)
      $fatal(1, "model_bench_tb: cannot open the draws, ramp or sine file");

    // the sine again without the tracking term, when asked for
    plain_file = 0;
    if ($value$plusargs("sine_plain=%s", plain_path)) begin
      plain_file = $fopen(plain_path, "w");
      if (plain_file == 0)
        $fatal(1, "model_bench_tb: cannot write %s", plain_path);
    end

    // ramp past each end by the overdrive in LSB (2 unless given), so the end codes collect it
    ramp_overdrive = 2;
    if ($value$plusargs("ramp_overdrive=%d", ramp_overdrive) && ramp_overdrive < 1)
      $fatal(1, "model_bench_tb: +ramp_overdrive= must be at least one LSB");
    start = -stage.vref * (1.0 + 2.0 * ramp_overdrive / CODES);
    stop = stage.vref * (1.0 + 2.0 * ramp_overdrive / CODES);
    ramp_slope = (stop - start) / (ramp_points - 1) * rate;

    draws = 0;
    while (!$feof(draws_file)) begin
      // read the draw: number, noise seed, 16 capacitor errors, 14 comparator offsets, OTA offset
      fields = $fscanf(draws_file, "%d %d", draw, seed);
      if (fields <= 0)
        break;
      if (fields != 2)
        $fatal(1, "model_bench_tb: draw %0d: no number and seed", draws + 1);
      for (i = 1; i <= CAPS; i = i + 1) begin
        field(value);
        stage.cap_error_p[i] = value;
      end
      for (i = 1; i <= CAPS; i = i + 1) begin
        field(value);
        stage.cap_error_n[i] = value;
      end
      for (i = 1; i <= COMPARATORS; i = i + 1) begin
        field(value);
        stage.comparator_offset[i] = value;
      end
      field(value);
      stage.ota_offset = value;

      // calibrate the flash
      stage.calibrate();

      // convert a noise-free ramp into a histogram
      stage.noise_rms = 0.0;
      for (i = 0; i < CODES; i = i + 1)
        hits[i] = 0;
      for (index = 0; index < ramp_points; index = index + 1) begin
        vin = start + (stop - start) * index / (ramp_points - 1);
        stage.convert_moving(vin, ramp_slope, d, residue);
        code = backend.correct(d, backend.quantise(residue, stage.vref));
        hits[code] = hits[code] + 1;
      end
      $fwrite(ramp_file, "%0d", draw);
      for (i = 1; i <= COMPARATORS; i = i + 1)
        $fwrite(ramp_file, " %0d", stage.trim[i]);
      for (i = 0; i < CODES; i = i + 1)
        $fwrite(ramp_file, " %0d", hits[i]);
      $fwrite(ramp_file, "\n");

      // convert a coherent sine with the seeded noise, each sample with the input's slope
      stage.noise_rms = noise_rms;
      stage.noise_seed = seed;
      convert_sine(sine_file);

      // the same sine and noise without the tracking term
      if (plain_file != 0) begin
        stage.sampling_tau0 = 0.0;
        stage.sampling_tau1 = 0.0;
        stage.sampling_tau2 = 0.0;
        stage.noise_seed = seed;
        convert_sine(plain_file);
        stage.sampling_tau0 = tau0;
        stage.sampling_tau1 = tau1;
        stage.sampling_tau2 = tau2;
      end

      draws = draws + 1;
      if (draws % 50 == 0)
        $display("model_bench_tb: %0d draws", draws);
    end

    $fclose(draws_file);
    $fclose(ramp_file);
    $fclose(sine_file);
    if (plain_file != 0)
      $fclose(plain_file);
    $display("model_bench_tb: %0d draws done", draws);
    $finish(0);
  end

endmodule
