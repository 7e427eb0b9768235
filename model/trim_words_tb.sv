// Trim words testbench

`timescale 1ns / 1ps

module trim_words_tb;

  localparam real HALF_PERIOD_NS = 7812.5;
  localparam int  MAX_SEGMENTS = 256;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  trim = 6'd32;
  logic        y;
  logic [21:0] word;
  logic        valid;
  real         vin = 0.0;

  int codes [MAX_SEGMENTS];
  int counts [MAX_SEGMENTS];
  int segments = 0;
  int segment = 0;
  int taken = 0;

  fortrim_dsm_model dut (.clk(clk), .vin(vin), .trim(trim), .y(y));
  sinc3_dec decimator (.clk(clk), .rst_n(rst_n), .y(y), .word(word), .valid(valid));

  always #(HALF_PERIOD_NS) clk = ~clk;

  // read the code schedule, one "code words" pair a line
  initial begin
    string path;
    int handle, code, count;
    if (!$value$plusargs("schedule=%s", path)) $fatal(1, "trim_words_tb: no +schedule file");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "trim_words_tb: cannot open %s", path);
    while ($fscanf(handle, "%d %d\n", code, count) == 2) begin
      if (segments == MAX_SEGMENTS) $fatal(1, "trim_words_tb: more than %0d segments", MAX_SEGMENTS);
      if (code < 0 || code > 63 || count < 1) $fatal(1, "trim_words_tb: bad line %0d %0d", code, count);
      codes[segments] = code;
      counts[segments] = count;
      segments++;
    end
    $fclose(handle);
    if (segments == 0) $fatal(1, "trim_words_tb: empty schedule %s", path);
    trim = codes[0][5:0];

    // release the reset on a rising edge, away from the decimator's edge
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
  end

  // print each word, and move to the next code after the last word of a segment
  always @(posedge clk) begin
    if (rst_n && valid) begin
      if ($isunknown(word)) $fatal(1, "trim_words_tb: unknown word in segment %0d", segment);
      $display("word %0d %0d %0d", segment, trim, word);
      taken++;
      if (taken == counts[segment]) begin
        segment++;
        taken = 0;
        if (segment == segments) $finish;
        trim <= codes[segment][5:0];
      end
    end
  end

endmodule
