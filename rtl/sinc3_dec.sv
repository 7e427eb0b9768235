// sinc3 decimator by 128

module sinc3_dec (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        y,
  output logic [21:0] word,
  output logic        valid
);

  localparam int WIDTH = 22;
  localparam logic [WIDTH-1:0] OFFSET = WIDTH'(1) << 20;

  logic [WIDTH-1:0] integ1, integ2, integ3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [6:0]       phase;

  // Every register takes the falling edge, in the middle of the period in
  // which the modulator holds y.

  // integrate at the clock rate
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + WIDTH'(y);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // count the decimation phase
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= '0;
    else
      phase <= phase + 7'd1;
  end

  // difference at the decimated rate
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= phase == 7'd127;
      if (phase == 7'd127) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3 - OFFSET;
      end
    end
  end

endmodule
