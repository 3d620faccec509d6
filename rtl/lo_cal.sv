// Calibration logic of bfo_lo: enable gating, synchronisers, tail code search and band decode.
`timescale 1ns/1ps

module lo_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] band,
    input  logic       cmp,      // 1 = swing at or above target
    output logic       osc_en,
    output logic [4:0] code,
    output logic [6:0] therm,
    output logic       det_rst,
    output logic       cmp_en,
    output logic       done,
    output logic       fail
);

  // Cycles from setting a trial code to registering its decision, less one
  localparam logic [3:0] FIRST_WAIT = 4'd10;  // oscillator start-up included
  localparam logic [3:0] TRIAL_WAIT = 4'd5;
  // det_rst is high while count is here, which is the first cycle of a later trial.
  // Hold returns to a lower level slowly (C n Vt / I of the sink), so the wait after
  // the reset, not before it, is what a trial needs.
  localparam logic [3:0] RESET_AT   = 4'd5;
  localparam logic [3:0] FIRE_AT    = 4'd1;  // cmp_en covers the high phase that follows

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    FINISH,
    HOLD
  } state_t;

  // ENABLE GATING
  // The tail must reach its floor current long before the synchroniser has
  // seen en, so osc_en bypasses it.
  assign osc_en = en & rst_n;

  // SEARCH CLEAR
  // en low clears the search at once, however short the pulse: no clk edge
  // has to see it. It is released through the en synchroniser, so the other
  // flops leave the clear with their D at the cleared value.
  logic search_rst_n;
  assign search_rst_n = en & rst_n;

  // SYNCHRONISERS
  logic       en_meta, en_sync;
  logic [2:0] band_meta, band_sync;

  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // Band 7 is the band whose decode is the cleared therm (no segments),
      // so leaving reset never flashes the whole bank in.
      band_meta <= 3'd7;
      band_sync <= 3'd7;
    end else begin
      band_meta <= band;
      band_sync <= band_meta;
    end
  end

  // BAND DECODE
  function automatic logic [6:0] decode_band(input logic [2:0] value);
    for (int k = 0; k < 7; k++) decode_band[k] = (k < 7 - int'(value));
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm <= '0;
    else        therm <= decode_band(band_sync);
  end

  // SEARCH STATE
  state_t     state, state_next;
  logic [3:0] count, count_next;        // cycles left in the trial
  logic [2:0] weight, weight_next;      // bit under test
  logic       confirm, confirm_next;    // sixth test at code 31
  logic [4:0] result, result_next;
  logic [4:0] code_next;
  logic       miss, miss_next;          // fail, held until done rises
  logic       done_next, fail_next;
  logic [2:0] band_run;                 // band the search was started on

  logic       restart;
  logic [4:0] kept;

  assign restart = en_sync && (state == IDLE || band_sync != band_run);

  always_comb begin
    state_next   = state;
    count_next   = count;
    weight_next  = weight;
    confirm_next = confirm;
    result_next  = result;
    code_next    = code;
    miss_next    = miss;
    done_next    = done;
    fail_next    = fail;
    kept         = result;

    if (!en_sync) begin
      state_next   = IDLE;
      count_next   = '0;
      confirm_next = 1'b0;
      result_next  = '0;
      code_next    = '0;
      miss_next    = 1'b0;
      done_next    = 1'b0;
      fail_next    = 1'b0;
    end else if (restart) begin
      state_next   = SEARCH;
      count_next   = FIRST_WAIT;
      weight_next  = 3'd4;
      confirm_next = 1'b0;
      result_next  = '0;
      code_next    = 5'd15;
      miss_next    = 1'b0;
      done_next    = 1'b0;
      fail_next    = 1'b0;
    end else begin
      case (state)
        SEARCH: begin
          if (count != 0) begin
            count_next = count - 1'b1;
          end else if (confirm) begin
            miss_next  = !cmp;
            state_next = FINISH;
          end else begin
            // Keep the tested bit when the swing is still below target
            kept = cmp ? result : (result | (5'd1 << weight));
            result_next = kept;
            if (weight != 0) begin
              weight_next = weight - 1'b1;
              code_next   = kept | ((5'd1 << (weight - 1'b1)) - 1'b1);
              count_next  = TRIAL_WAIT;
            end else if (kept == 5'd31) begin
              confirm_next = 1'b1;
              code_next    = 5'd31;
              count_next   = TRIAL_WAIT;
            end else begin
              code_next  = kept;
              miss_next  = (kept == 5'd0);
              state_next = FINISH;
            end
          end
        end

        // Raise done a cycle after the code, so that a reader sampling on
        // done sees a settled code.
        FINISH: begin
          done_next  = 1'b1;
          fail_next  = miss;
          state_next = HOLD;
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      state    <= IDLE;
      count    <= '0;
      weight   <= '0;
      confirm  <= 1'b0;
      result   <= '0;
      miss     <= 1'b0;
      band_run <= 3'd7;
      code     <= '0;
      det_rst  <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      weight   <= weight_next;
      confirm  <= confirm_next;
      result   <= result_next;
      miss     <= miss_next;
      if (restart) band_run <= band_sync;
      code     <= code_next;
      det_rst  <= (state_next == SEARCH) && (count_next == RESET_AT);
      done     <= done_next;
      fail     <= fail_next;
    end
  end

  // COMPARATOR CLOCK GATE
  // cmp_en changes on falling clk only, so clk & cmp_en is exactly one
  // whole high phase of clk and never a runt.
  always_ff @(negedge clk or negedge search_rst_n) begin
    if (!search_rst_n) cmp_en <= 1'b0;
    else        cmp_en <= (state == SEARCH) && (count == FIRE_AT);
  end

endmodule
