// sinc3 decimator testbench
`timescale 1ns / 1ps

module sinc3_dec_tb;

  localparam real PERIOD = 15625.0;
  localparam real REFERENCE = 0.4;
  localparam real PI = 3.14159265358979;
  localparam int DECIMATION = 128;
  localparam int TAPS = 3 * DECIMATION;
  localparam int LATENCY = 3;
  localparam int SKIP = 3;
  localparam int DC_WORDS = 12;
  localparam int SINE_WORDS = 32;
  localparam int SINE_CLOCKS = 1024;
  localparam int MAX_BITS = 1 << 17;
  localparam longint FULL_SCALE = 1 << 20;
  // Allow 2048 LSB (0.2% of full scale) on a DC word. The ideal loop is off by
  // less than 20 LSB at +-0.9 of full scale and by none at the other levels.
  localparam longint LEVEL_TOLERANCE = 2048;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  logic        y;
  logic [21:0] word;
  logic        valid;

  longint weight [TAPS];
  bit     history [MAX_BITS];
  int     bits = 0;

  int  failures = 0;
  int  unknown_outputs = 0;
  int  mismatches = 0;
  int  level_errors = 0;
  int  cadence_errors = 0;
  int  reset_errors = 0;
  int  words_checked = 0;
  int  words_expected = 0;
  int  segment_words = 0;
  int  segment_failures = 0;
  bit  dc_segment = 1'b0;
  bit  segment_open = 1'b0;
  bit  reset_seen = 1'b0;
  real level = 0.0;

  fortrim_dsm_model modulator (
    .clk  (clk),
    .vin  (vin),
    .trim (6'd32),
    .y    (y)
  );

  sinc3_dec dut (
    .clk   (clk),
    .rst_n (rst_n),
    .y     (y),
    .word  (word),
    .valid (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count the ways three numbers in 0..127 add up to k, by inclusion and
  // exclusion, which gives the sinc3 weights without running the filter.
  function automatic longint pairs(int n);
    return (n < 0) ? 0 : longint'(n + 1) * longint'(n + 2) / 2;
  endfunction

  function automatic longint sinc3_weight(int k);
    return pairs(k) - 3 * pairs(k - DECIMATION) + 3 * pairs(k - 2 * DECIMATION)
           - pairs(k - 3 * DECIMATION);
  endfunction

  // record the bit that the decimator takes
  always @(negedge clk)
    if (rst_n && bits < MAX_BITS) begin
      history[bits] = y;
      bits = bits + 1;
    end

  // Test with a reduction, because $isunknown in this Icarus reported the known
  // outputs of this bench as unknown.
  function automatic bit unknown(input logic [22:0] bus);
    return (^bus) === 1'bx;
  endfunction

  // sum the recorded bits with the sinc3 weights
  function automatic longint reference_word(int newest);
    longint sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (newest - k >= 0 && history[newest - k])
        sum += weight[k];
    return sum - FULL_SCALE;
  endfunction

  task automatic check_word;
    int newest;
    longint expected, actual;
    newest = bits - 1;

    // check the strobe's cadence
    if (newest % DECIMATION != DECIMATION - 1) begin
      cadence_errors++;
      segment_failures++;
      if (cadence_errors <= 5)
        $display("  cadence: valid after bit %0d at %0t", newest, $time);
    end

    // compare past the transient words
    segment_words++;
    if (segment_words > SKIP) begin
      expected = reference_word(newest - LATENCY);
      actual = longint'($signed(word));
      words_checked++;
      if (actual != expected) begin
        mismatches++;
        segment_failures++;
        if (mismatches <= 5)
          $display("  mismatch: word %0d, reference %0d at %0t", actual, expected, $time);
      end
      if (dc_segment && (actual - level * FULL_SCALE > LEVEL_TOLERANCE ||
                         level * FULL_SCALE - actual > LEVEL_TOLERANCE)) begin
        level_errors++;
        segment_failures++;
        if (level_errors <= 5)
          $display("  level: word %0d for %0.3f of full scale at %0t", actual, level, $time);
      end
    end
  endtask

  // check the outputs once a clock
  always @(posedge clk) begin
    if (rst_n) begin
      if (unknown({word, valid})) begin
        unknown_outputs++;
        if (unknown_outputs <= 5)
          $display("  unknown output: word %b valid %b at %0t", word, valid, $time);
      end else if (valid) begin
        check_word();
      end
    end else if (reset_seen && valid !== 1'b0) begin
      reset_errors++;
      $display("  valid %b during reset at %0t", valid, $time);
    end
  end

  task automatic start_segment(input string name, input bit is_dc, input real value,
                               input int words);
    finish_segment();
    $display("segment %s", name);
    dc_segment = is_dc;
    level = value;
    segment_words = 0;
    segment_failures = 0;
    segment_open = 1'b1;
    words_expected += words - SKIP;
  endtask

  task automatic finish_segment;
    if (segment_open)
      $display("  %0d words, last word %0d, %0d failures", segment_words,
               longint'($signed(word)), segment_failures);
    segment_open = 1'b0;
  endtask

  task automatic run_dc(input real value);
    @(posedge clk);
    #(PERIOD / 4);
    vin = value * REFERENCE;
    start_segment($sformatf("dc %0.3f", value), 1'b1, value, DC_WORDS);
    repeat (DC_WORDS * DECIMATION - 1) @(posedge clk);
  endtask

  task automatic run_sine(input real amplitude);
    start_segment($sformatf("sine %0.3f", amplitude), 1'b0, 0.0, SINE_WORDS);
    for (int n = 0; n < SINE_WORDS * DECIMATION; n++) begin
      @(posedge clk);
      #(PERIOD / 4);
      vin = amplitude * REFERENCE * $sin(2.0 * PI * n / SINE_CLOCKS);
    end
  endtask

  // Assert the reset between clock edges while valid is high, so that only the
  // asynchronous path can clear it before the next edge.
  task automatic pulse_reset;
    @(posedge clk);
    for (int n = 0; n < 2 * DECIMATION && valid !== 1'b1; n++)
      @(posedge clk);
    #(PERIOD / 8);
    finish_segment();
    $display("reset between edges");
    rst_n = 1'b0;
    #1;
    if (unknown({word, valid}) || valid !== 1'b0) begin
      reset_errors++;
      $display("  word %b valid %b 1 ns into the reset", word, valid);
    end
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    bits = 0;
    rst_n = 1'b1;
  endtask

  initial begin
    for (int k = 0; k < TAPS; k++)
      weight[k] = sinc3_weight(k);

    // hold reset for four clocks
    $display("reset from start");
    repeat (2) @(posedge clk);

    // Judge valid from the third clock only, because a reset held from time
    // zero reaches the registers at the first falling edge.
    reset_seen = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    #1;
    if (unknown({word, valid})) begin
      unknown_outputs++;
      $display("  unknown output at release: word %b valid %b", word, valid);
    end

    // step through the DC levels
    run_dc(-0.75);
    run_dc(-0.5);
    run_dc(0.0);
    run_dc(0.25);
    run_dc(0.5);
    run_dc(0.9);
    run_dc(-0.9);

    // reset in mid-run, then follow a sine
    pulse_reset();
    run_sine(0.5);
    finish_segment();

    // total the failures
    if (words_checked < words_expected) begin
      $display("checked %0d words of %0d", words_checked, words_expected);
      failures++;
    end
    failures += mismatches + level_errors + cadence_errors + reset_errors;

    $display("words_checked = %0d", words_checked);
    $display("mismatches = %0d", mismatches);
    $display("level_errors = %0d", level_errors);
    $display("cadence_errors = %0d", cadence_errors);
    $display("reset_errors = %0d", reset_errors);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
