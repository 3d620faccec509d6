// Reset test of lo_cal: output bits left unknown by rst_n, from flops that start at X.
`timescale 1ns/1ps

module reset_case #(
    parameter string NAME    = "",
    parameter bit    EN_HIGH = 1'b0,
    parameter bit    CLOCKED = 1'b1,
    parameter real   LOW_NS  = 40.0  // rst_n low time
) (
    output int unknowns
);

  localparam real DRIVE_AT  = 1.0;   // ns
  localparam real ASSERT_AT = 6.0;   // ns, between the edges at 5 and 15
  localparam real AFTER_NS  = 41.0;  // release to the last read

  // Inputs are unknown until the pads are driven, as at power-up. An input held at a
  // value from time zero would give its clear no edge, and an edge-triggered RTL clear
  // would then miss a reset that silicon obeys.
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'bx;
  logic [2:0] band = 3'bxxx;
  logic       cmp = 1'bx;
  logic       osc_en, det_rst, cmp_en, done, fail;
  logic [4:0] code;
  logic [6:0] therm;

  lo_cal cal (.clk, .rst_n, .en, .band, .cmp, .osc_en, .code, .therm, .det_rst, .cmp_en, .done, .fail);

  if (CLOCKED) begin : clock
    always #5 clk = ~clk;
  end

  task automatic read(input string when);
    logic [16:0] bits;
    int count = 0;
    bits = {osc_en, code, therm, det_rst, cmp_en, done, fail};
    for (int k = 0; k < $bits(bits); k++)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    if (count != 0)
      $display("UNKNOWN %s, %s: %0d bits, osc_en %b code %b therm %b det_rst %b cmp_en %b done %b fail %b",
               NAME, when, count, osc_en, code, therm, det_rst, cmp_en, done, fail);
    unknowns += count;
  endtask

  initial begin
    unknowns = 0;
    #(DRIVE_AT);
    rst_n = 1'b1;
    en    = EN_HIGH;
    band  = 3'd3;
    cmp   = 1'b0;

    #(ASSERT_AT - DRIVE_AT) rst_n = 1'b0;
    #(LOW_NS - 1.0) read("with rst_n low");
    #1.0 rst_n = 1'b1;
    #0.5 read("at the release");
    #(AFTER_NS - 0.5) read("after the release");
  end

endmodule

module reset_tb;

  int unknowns [5];

  // CASES
  reset_case #(.NAME("en low, clk stopped"),  .EN_HIGH(1'b0), .CLOCKED(1'b0)) en_low_stopped  (.unknowns(unknowns[0]));
  reset_case #(.NAME("en high, clk stopped"), .EN_HIGH(1'b1), .CLOCKED(1'b0)) en_high_stopped (.unknowns(unknowns[1]));
  reset_case #(.NAME("en low, clk running"),  .EN_HIGH(1'b0), .CLOCKED(1'b1)) en_low_running  (.unknowns(unknowns[2]));
  reset_case #(.NAME("en high, clk running"), .EN_HIGH(1'b1), .CLOCKED(1'b1)) en_high_running (.unknowns(unknowns[3]));

  // A pulse shorter than a clk period: the clear must not wait for an edge
  reset_case #(.NAME("en high, 3 ns rst_n pulse between clk edges"), .EN_HIGH(1'b1), .CLOCKED(1'b1), .LOW_NS(3.0))
      short_pulse (.unknowns(unknowns[4]));

  int total;

  initial begin
    #200;
    total = 0;
    foreach (unknowns[i]) total += unknowns[i];
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
