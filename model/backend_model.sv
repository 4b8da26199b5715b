// Ideal back end and digital correction

`timescale 1ns/1ps

module mbark_backend_model #(
    parameter integer BITS = 7
);

  localparam integer LEVELS = 1 << BITS;
  localparam integer OUTPUT_BITS = 10;
  localparam integer STEP = LEVELS / 2;
  localparam integer ORIGIN = 7 * STEP;

  // quantise the residue over +-vref
  function integer quantise(input real residue, input real vref);
    real position;
    position = (residue + vref) / (2.0 * vref) * LEVELS;
    if (position < 0.0)
      quantise = 0;
    else if (position >= LEVELS)
      quantise = LEVELS - 1;
    else
      quantise = $rtoi(position);
  endfunction

  // Combine D (-7..+7, 64 LSB a step) and the back-end code b. Ideally 64 D + b is
  // floor(512 vin / vref) + 64, so an origin of 448 brings -vref to code 0. One bit of the
  // back end overlaps the stage and absorbs the flash's errors.
  function integer correct(input integer d, input integer backend_code);
    integer sum;
    sum = STEP * d + backend_code + ORIGIN;
    if (sum < 0)
      correct = 0;
    else if (sum > (1 << OUTPUT_BITS) - 1)
      correct = (1 << OUTPUT_BITS) - 1;
    else
      correct = sum;
  endfunction

endmodule
