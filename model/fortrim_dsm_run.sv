// fortrim_dsm model run

`timescale 1ns / 1ps

// One input value a clock cycle is read from a file, and one decision a cycle is
// written, taken in the middle of the period in which y is valid.
module fortrim_dsm_run;
  localparam real PERIOD_NS = 15625.0;

  logic       clk = 1'b0;
  real        vin = 0.0;
  logic [5:0] trim = 6'd32;
  logic       y;

  integer cycles = 0;
  integer code = 32;
  integer input_file, output_file, count, n;
  string  input_path, output_path;
  real    value;

  fortrim_dsm_model dut (.clk(clk), .vin(vin), .trim(trim), .y(y));

  initial begin
    if (!$value$plusargs("vin_file=%s", input_path)) $fatal(1, "fortrim_dsm_run: no +vin_file");
    if (!$value$plusargs("bits_file=%s", output_path)) $fatal(1, "fortrim_dsm_run: no +bits_file");
    if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0) $fatal(1, "fortrim_dsm_run: no +cycles");
    void'($value$plusargs("code=%d", code));
    if (code < 0 || code > 63) $fatal(1, "fortrim_dsm_run: code %0d outside 0 to 63", code);
    trim = code[5:0];
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "fortrim_dsm_run: cannot open %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "fortrim_dsm_run: cannot open %s", output_path);

    // run the cycles, input held through phase 1
    for (n = 0; n < cycles; n++) begin
      count = $fscanf(input_file, "%f\n", value);
      if (count != 1) $fatal(1, "fortrim_dsm_run: input ends at cycle %0d", n);
      vin = value;
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 4.0);
      if ($isunknown(y)) $fatal(1, "fortrim_dsm_run: unknown decision at cycle %0d", n);
      $fwrite(output_file, "%0d\n", y);
      #(PERIOD_NS / 4.0) clk = 1'b0;
    end
    $fclose(input_file);
    $fclose(output_file);
    $finish;
  end
endmodule
