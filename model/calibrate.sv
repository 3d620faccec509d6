// One calibration of the bfo_lo model at the band given by +band, printed as figures.
`timescale 1ns/1ps

module calibrate;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [2:0] band = 3'd7;
  logic [4:0] code;
  logic       done, fail;
  real        freq, swing;
  int         value, cycles;

  bfo_lo lo (.clk, .rst_n, .en, .band, .code, .done, .fail, .freq, .swing);

  always #5 clk = ~clk;

  always @(posedge clk) if (en && !done) cycles++;

  initial begin
    if ($value$plusargs("band=%d", value)) band = value[2:0];
    cycles = 0;
    #2.1 rst_n = 1'b1;
    #28 en = 1'b1;
    fork
      wait (done);
      #1000 $fatal(1, "calibrate: no done within 1 us of enable");
    join_any
    #30;
    $display("code = %0d", code);
    $display("fail = %0d", fail);
    $display("cycles = %0d", cycles);
    $display("swing_mv = %.2f", 1e3 * swing);
    $display("f_ghz = %.4f", 1e-9 * freq);
    $finish;
  end

endmodule
