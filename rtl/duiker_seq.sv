// duiker_seq: sequencer of the phase calibration loop.
//
// Each code change breaks the old state cell (en and sel low), makes the new one on the next
// cycle (sel, quadrant signs, swap, detector reference), and keeps en low for N_BLANK blank
// cycles while vdet and vref settle. A change to a code of the same state cell (a step of a
// multiple of 90 degrees) keeps sel high through the break, so the cell's sense switch and its
// string taps stay closed and neither vc nor vref floats, and en waits N_RELOCK cycles: the
// quadrant's change swings vdet by tens of mV, which also kicks vref through the comparator's
// input pairs, and at slow_cold vdet - vref is within a fraction of a mV of its settled value
// only about 45 ns after the code change. Decisions taken earlier walk a calibrated state away
// from a phase that is already right. Should the code move to another cell during that break
// cycle, sel falls and the make waits a cycle. A further change waits until en has been high
// for MIN_TRACK cycles, so that fast code toggling cannot wash out the stored states by charge
// sharing. Power-down clears en, sel and lock and sets pda asynchronously; its release goes
// through a synchroniser, after which the current code is made in full and en follows after the
// bias and blank cycles. The bias wait is thirteen cycles because vdet takes about 100 ns to
// settle after wake, and decisions taken earlier walk the state away. The replica's string
// settles later at the slow corner, but a longer wait only moved the first decisions' overshoot
// later.
// Lock rises once both comparator decisions are seen in each of LOCK_WINDOWS consecutive windows
// of WINDOW samples (107 ns in all). One long window is used because the loop's limit cycle runs
// at 40 to 90 ns with unequal halves at the top of the vc window, and a shorter window can miss
// the short half. A refresh request walks states 0..31 in quadrant 0 before returning. fine tells
// the charge path to step on every fourth decision once both decisions have been seen after en
// rose; it falls with en, so a change to another cell, a refresh step or a wake starts with
// full-rate steps. A change within the cell raises fine with en: its state is calibrated, only
// the quadrants' difference is left to take up, and near the bottom of the vc window, where a
// down step is a fifth of an up step, tracking steps up overshoot by more than the return can
// undo in 100 ns.
// coarse rises with en for a state not calibrated since reset, and the charge path then takes long
// steps until its own first turn-round. The loop overshoots there by its delay times the coarse
// slew, so in the coarse gear fine waits for both decisions after that first turn. fine rises on
// the synchronised decision that completes the pair, so the state returns from its overshoot at
// the tracking step for about the loop's delay and lands near the lock point. A state counts as
// calibrated at its first lock, or at its first turn-round while refreshing, whose dwell is
// shorter than a lock window. The mask is kept through pd, so a wake and a later refresh start at
// the tracking step.

`timescale 1ns / 1ps

module duiker_seq #(
    parameter int N_BLANK      = 3,
    parameter int N_RELOCK     = 6,
    parameter int N_BIAS       = 13,
    parameter int MIN_TRACK    = 8,
    parameter int WINDOW       = 16,
    parameter int LOCK_WINDOWS = 1,
    parameter int DWELL        = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  code,
    input  logic        pd,
    input  logic        refresh,
    input  logic        dec,
    output logic [31:0] sel,
    output logic [31:0] selb,
    output logic        s_i,
    output logic        s_ib,
    output logic        s_q,
    output logic        s_qb,
    output logic        swap,
    output logic        swapb,
    output logic [3:0]  ref_sel,
    output logic [3:0]  ref_selb,
    output logic        en,
    output logic        coarse,
    output logic        fine,
    output logic        pda,
    output logic        lock
);

  typedef enum logic [1:0] {
    S_OFF,
    S_BREAK,
    S_BLANK,
    S_TRACK
  } state_t;

  // power-down and reset clear at once; release through two flops
  logic clear_n;
  logic run_meta, run_ok;
  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      run_meta <= 1'b0;
      run_ok   <= 1'b0;
    end else begin
      run_meta <= 1'b1;
      run_ok   <= run_meta;
    end
  end

  // comparator decision and refresh request synchronisers
  logic dec_meta, dec_sync;
  logic refresh_meta, refresh_sync, refresh_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_meta     <= 1'b0;
      dec_sync     <= 1'b0;
      refresh_meta <= 1'b0;
      refresh_sync <= 1'b0;
      refresh_last <= 1'b0;
    end else begin
      dec_meta     <= dec;
      dec_sync     <= dec_meta;
      refresh_meta <= refresh;
      refresh_sync <= refresh_meta;
      refresh_last <= refresh_sync;
    end
  end

  // sequence
  state_t     state;
  logic [6:0] applied;
  logic [3:0] count;
  logic       waking;
  logic       relocking;
  logic       refreshing;
  logic       refresh_pending;
  logic [4:0] refresh_k;
  logic [6:0] target;
  logic       change_due;
  logic       refresh_step;
  logic       make;
  logic       keep_sel;
  logic       make_ok;
  logic       blank_done;
  logic       en_next;
  logic [31:0] calibrated;

  assign target       = refreshing ? {2'b00, refresh_k} : code;
  assign change_due   = (state == S_TRACK) && !refreshing && (count == 4'(MIN_TRACK)) &&
                        (code != applied || refresh_pending);
  assign refresh_step = (state == S_TRACK) && refreshing && (count == 4'(DWELL - 1));
  // a change within the connected cell keeps it; a make never moves sel between two cells
  assign keep_sel     = !refresh_pending && (code[4:0] == applied[4:0]);
  assign make_ok      = (sel == 32'd0) || (target[4:0] == applied[4:0]);
  assign make         = (state == S_BREAK && make_ok) || (state == S_OFF && run_ok);
  assign blank_done   = (state == S_BLANK) &&
                        (count == 4'((waking ? N_BIAS + N_BLANK :
                                      relocking ? N_RELOCK : N_BLANK) - 1));
  assign en_next      = blank_done || (state == S_TRACK && !change_due && !refresh_step);

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state           <= S_OFF;
      applied         <= 7'd0;
      count           <= 4'd0;
      waking          <= 1'b1;
      relocking       <= 1'b0;
      refreshing      <= 1'b0;
      refresh_pending <= 1'b0;
      refresh_k       <= 5'd0;
    end else begin
      if (refresh_sync && !refresh_last) refresh_pending <= 1'b1;

      if (make) begin
        applied   <= target;
        count     <= 4'd0;
        relocking <= (state == S_BREAK) && (sel != 32'd0);
        state     <= S_BLANK;
      end else if (blank_done) begin
        count  <= 4'd0;
        waking <= 1'b0;
        state  <= S_TRACK;
      end else if (refresh_step) begin
        // next state cell, or back to the user's code after cell 31
        if (refresh_k == 5'd31) refreshing <= 1'b0;
        else refresh_k <= refresh_k + 5'd1;
        state <= S_BREAK;
      end else if (change_due) begin
        if (refresh_pending) begin
          refresh_pending <= 1'b0;
          refreshing      <= 1'b1;
          refresh_k       <= 5'd0;
        end
        state <= S_BREAK;
      end else if (state == S_BLANK ||
                   (state == S_TRACK && count != 4'(refreshing ? DWELL - 1 : MIN_TRACK))) begin
        count <= count + 4'd1;
      end
    end
  end

  // outputs, registered so that each changes once a cycle
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sel     <= 32'd0;
      s_i     <= 1'b1;
      s_q     <= 1'b1;
      swap    <= 1'b0;
      ref_sel <= 4'b0010;
      en      <= 1'b0;
      coarse  <= 1'b0;
      pda     <= 1'b1;
    end else begin
      if (make) begin
        // quadrant signs (+,+) (-,+) (-,-) (+,-), swap in odd quadrants, reference (q + k[4] + 1) mod 4
        sel     <= 32'd1 << target[4:0];
        s_i     <= (target[6:5] == 2'd0) || (target[6:5] == 2'd3);
        s_q     <= (target[6:5] == 2'd0) || (target[6:5] == 2'd1);
        swap    <= target[5];
        ref_sel <= 4'b0001 << 2'(target[6:5] + {1'b0, target[4]} + 2'd1);
        pda     <= 1'b0;
      end else if ((change_due && !keep_sel) || refresh_step || state == S_BREAK) begin
        // in S_BREAK without a make, the code has left the kept cell: break now
        sel <= 32'd0;
      end
      en     <= en_next;
      coarse <= en_next && (blank_done ? !calibrated[applied[4:0]] : coarse);
    end
  end

  // states calibrated since reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) calibrated <= 32'd0;
    else if (en && (lock || (refreshing && fine))) calibrated[applied[4:0]] <= 1'b1;
  end

  assign selb     = ~sel;
  assign s_ib     = ~s_i;
  assign s_qb     = ~s_q;
  assign swapb    = ~swap;
  assign ref_selb = ~ref_sel;

  // fine: both decisions seen since en rose, or since the first turn in the coarse gear
  logic turned_up, turned_down, slewing;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      turned_up   <= 1'b0;
      turned_down <= 1'b0;
      slewing     <= 1'b1;
      fine        <= 1'b0;
    end else if (!en || change_due || refresh_step) begin
      turned_up   <= 1'b0;
      turned_down <= 1'b0;
      slewing     <= 1'b1;
      // a same-cell relock starts at the fine step as en rises
      fine        <= blank_done && relocking;
    end else if (turned_up && turned_down && coarse && slewing) begin
      turned_up   <= 1'b0;
      turned_down <= 1'b0;
      slewing     <= 1'b0;
    end else begin
      turned_up   <= turned_up | dec_sync;
      turned_down <= turned_down | !dec_sync;
      fine        <= fine | ((turned_up | dec_sync) & (turned_down | !dec_sync) &
                             !(coarse && slewing));
    end
  end

  // lock: both decisions in each of LOCK_WINDOWS windows of WINDOW samples while tracking
  logic [3:0] sample_count;
  logic [2:0] good_windows;
  logic       seen_up, seen_down;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      lock         <= 1'b0;
      sample_count <= 4'd0;
      good_windows <= 3'd0;
      seen_up      <= 1'b0;
      seen_down    <= 1'b0;
    end else if (!en || refreshing || change_due || refresh_step) begin
      lock         <= 1'b0;
      sample_count <= 4'd0;
      good_windows <= 3'd0;
      seen_up      <= 1'b0;
      seen_down    <= 1'b0;
    end else begin
      sample_count <= sample_count + 4'd1;
      if (sample_count == 4'(WINDOW - 1)) begin
        seen_up   <= 1'b0;
        seen_down <= 1'b0;
        if ((seen_up || dec_sync) && (seen_down || !dec_sync)) begin
          if (good_windows == 3'(LOCK_WINDOWS - 1)) lock <= 1'b1;
          else good_windows <= good_windows + 3'd1;
        end else begin
          good_windows <= 3'd0;
        end
      end else begin
        seen_up   <= seen_up | dec_sync;
        seen_down <= seen_down | !dec_sync;
      end
    end
  end

endmodule
