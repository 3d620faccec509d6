// Self-checking bench of lo_cal driving the bfo_lo model at its typical parameters.
`timescale 1ns/1ps

module logic_tb;

  localparam int DONE_LIMIT    = 48;  // clk cycles from a start to done
  localparam int RESTART_LIMIT = 4;   // clk cycles from a band change to the first trial
  localparam logic [4:0] FIRST_TRIAL = 5'd15;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [2:0] band = 3'd7;
  logic [4:0] code;
  logic       done, fail;
  real        freq, swing;

  int    failures = 0;
  int    edges = 0;
  string case_name = "power-up";

  bfo_lo lo (.clk, .rst_n, .en, .band, .code, .done, .fail, .freq, .swing);

  always #5 clk = ~clk;

  always @(posedge clk) edges++;

  initial begin
    #100us;
    $fatal(1, "logic_tb: no end after 100 us, in case %s", case_name);
  end

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  function automatic string outputs();
    return $sformatf("osc_en %b code %b therm %b det_rst %b cmp_en %b done %b fail %b",
                     lo.cal.osc_en, code, lo.cal.therm, lo.cal.det_rst, lo.cal.cmp_en, done, fail);
  endfunction

  task automatic check_cleared(input string when, input bit therm_cleared);
    check(lo.cal.osc_en === 1'b0 && code === 5'd0 && lo.cal.det_rst === 1'b0 && lo.cal.cmp_en === 1'b0
          && done === 1'b0 && fail === 1'b0 && (!therm_cleared || lo.cal.therm === 7'd0),
          {"outputs not cleared ", when, ": ", outputs()});
  endtask

  // MODEL REFERENCE
  function automatic logic [6:0] band_therm(input logic [2:0] value);
    return 7'h7f >> value;
  endfunction

  // Icarus 13 miscounts $countones of an expression, so the segments are summed here.
  function automatic int segments(input logic [2:0] value);
    logic [6:0] therm;
    therm = band_therm(value);
    segments = 0;
    for (int k = 0; k < 7; k++) segments += therm[k];
  endfunction

  // Comparator decision at a settled trial, from the model's own functions and parameters
  function automatic bit comparator_high(input logic [2:0] value, input int trial);
    real peak;
    peak = lo.ana.settled_swing(segments(value), lo.ana.tail_current(1'b1, trial[4:0]));
    return lo.ana.settled_hold(peak) - lo.ana.rep + lo.ana.cmp_offset > 0.0;
  endfunction

  function automatic logic [4:0] right_code(input logic [2:0] value);
    right_code = 5'd31;
    for (int trial = 31; trial >= 0; trial--)
      if (comparator_high(value, trial)) right_code = trial[4:0];
  endfunction

  function automatic bit right_fail(input logic [2:0] value);
    return right_code(value) == 5'd0 || !comparator_high(value, 31);
  endfunction

  // STIMULUS
  task automatic after_edge(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic settle(input logic [2:0] value);
    after_edge(3.0);
    en = 1'b0;
    band = value;
    repeat (4) @(posedge clk);
  endtask

  task automatic enable(output int start);
    after_edge(3.0);
    en = 1'b1;
    start = edges;
    #0.1;
    check(lo.cal.osc_en === 1'b1, "osc_en did not follow en at once");
  endtask

  // SEARCH CHECKS
  // The search must keep its cleared state over the two edges that carry en through the
  // synchroniser, and set the first trial on the third.
  task automatic check_first_trial();
    repeat (2) begin
      after_edge(1.0);
      check(code === 5'd0 && lo.cal.det_rst === 1'b0 && lo.cal.cmp_en === 1'b0 && done === 1'b0,
            {"search left its clear before en passed the synchroniser: ", outputs()});
    end
    after_edge(1.0);
    check(code === FIRST_TRIAL, $sformatf("code %b on the third edge after the release, not the first trial 15", code));
  endtask

  task automatic await_restart();
    int waited = 0;
    while (!(code === FIRST_TRIAL && done === 1'b0) && waited < RESTART_LIMIT) begin
      after_edge(1.0);
      waited++;
    end
    check(code === FIRST_TRIAL && done === 1'b0,
          $sformatf("no restart at the first trial within %0d clk cycles: %s", RESTART_LIMIT, outputs()));
  endtask

  task automatic finish_search(input int start, input logic [2:0] value, input logic [4:0] want_code, input bit want_fail);
    bit unknown = 0, early_fail = 0;
    logic [4:0] kept;

    while (done !== 1'b1 && edges - start < DONE_LIMIT) begin
      after_edge(1.0);
      if ($isunknown({lo.cal.osc_en, code, lo.cal.therm, lo.cal.det_rst, lo.cal.cmp_en, done, fail})) unknown = 1;
      if (fail === 1'b1 && done !== 1'b1) early_fail = 1;
    end
    check(!unknown, "unknown output bit during the search");
    check(!early_fail, "fail high before done");
    check(done === 1'b1, $sformatf("done not high within %0d clk cycles of the start", DONE_LIMIT));
    if (done !== 1'b1) return;

    check(code === want_code, $sformatf("code %0d, model says %0d", code, want_code));
    check(fail === want_fail, $sformatf("fail %b, want %b", fail, want_fail));
    check(lo.cal.therm === band_therm(value),
          $sformatf("therm %b, band %0d decodes to %b", lo.cal.therm, value, band_therm(value)));
    check(lo.cal.osc_en === 1'b1, "osc_en low with en high");

    // Result held
    kept = code;
    repeat (8) begin
      after_edge(1.0);
      check(done === 1'b1 && code === kept && fail === want_fail && lo.cal.det_rst === 1'b0 && lo.cal.cmp_en === 1'b0,
            {"result not held after done: ", outputs()});
    end
  endtask

  task automatic good_search(input int start, input logic [2:0] value);
    check(!right_fail(value), $sformatf("model has no passing code above 0 at band %0d", value));
    finish_search(start, value, right_code(value), 1'b0);
  endtask

  // CASES
  logic [2:0] search_bands [3] = '{3'd0, 3'd3, 3'd7};

  initial begin
    int start;

    #22 rst_n = 1'b1;

    foreach (search_bands[i]) begin
      case_name = $sformatf("search at band %0d", search_bands[i]);
      settle(search_bands[i]);
      enable(start);
      check_first_trial();
      good_search(start, search_bands[i]);
    end

    case_name = "band change mid-search, 7 to 1";
    settle(3'd7);
    enable(start);
    repeat (15) @(posedge clk);
    #3 band = 3'd1;
    start = edges;
    check(done === 1'b0, "done already high at the band change");
    await_restart();
    good_search(start, 3'd1);

    case_name = "band change after done, 1 to 5";
    after_edge(3.0);
    band = 3'd5;
    start = edges;
    await_restart();
    good_search(start, 3'd5);

    case_name = "en pulse of 4 ns mid-search";
    settle(3'd6);
    enable(start);
    repeat (20) @(posedge clk);
    #3 en = 1'b0;
    #2 check_cleared("during the en pulse", 1'b0);
    #2 en = 1'b1;
    start = edges;
    check_first_trial();
    good_search(start, 3'd6);

    case_name = "rst_n mid-search";
    settle(3'd4);
    enable(start);
    repeat (18) @(posedge clk);
    #3 rst_n = 1'b0;
    #0.1 check_cleared("at once with rst_n low", 1'b1);
    repeat (3) begin
      after_edge(1.0);
      check_cleared("at a clk edge with rst_n low", 1'b1);
    end
    #1 rst_n = 1'b1;
    start = edges;
    check_first_trial();
    good_search(start, 3'd4);

    case_name = "en low for one clk cycle mid-search";
    settle(3'd5);
    enable(start);
    repeat (12) @(posedge clk);
    #3 en = 1'b0;
    after_edge(1.0);
    check_cleared("with en low", 1'b0);
    #2 en = 1'b1;
    start = edges;
    check_first_trial();
    good_search(start, 3'd5);

    case_name = "en low for three clk cycles mid-search";
    settle(3'd7);
    enable(start);
    repeat (25) @(posedge clk);
    #3 en = 1'b0;
    repeat (3) begin
      after_edge(1.0);
      check_cleared("with en low", 1'b0);
    end
    #2 en = 1'b1;
    start = edges;
    check_first_trial();
    good_search(start, 3'd7);

    // A comparator stuck high passes the floor code, as with vref missing
    case_name = "comparator stuck high";
    settle(3'd3);
    force lo.ana.cmp = 1'b1;
    enable(start);
    check_first_trial();
    finish_search(start, 3'd3, 5'd0, 1'b1);
    release lo.ana.cmp;

    // A comparator stuck low never passes, as with ibias missing
    case_name = "comparator stuck low";
    settle(3'd3);
    force lo.ana.cmp = 1'b0;
    enable(start);
    check_first_trial();
    finish_search(start, 3'd3, 5'd31, 1'b1);
    release lo.ana.cmp;

    settle(3'd7);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
