// duiker_seq_tb: self-checking bench of the sequencer around a behavioural model of the loop.

`timescale 1ns / 1ps

module duiker_seq_tb;

  localparam real PERIOD = 6.667;
  localparam int  N_BLANK = 3;
  localparam int  N_RELOCK = 6;
  localparam int  N_BIAS = 13;
  localparam int  MIN_TRACK = 8;

  logic        clk = 1'b0;
  logic        clk_run = 1'b1;
  logic        rst_n = 1'b0;
  logic [6:0]  code = 7'd2;
  logic        pd = 1'b0;
  logic        refresh = 1'b0;
  logic        dec;
  logic [31:0] sel, selb;
  logic        s_i, s_ib, s_q, s_qb, swap, swapb, en, coarse, fine, pda, lock;
  logic [3:0]  ref_sel, ref_selb;

  int failures = 0;
  int checks = 0;

  duiker_seq dut (
      .clk, .rst_n, .code, .pd, .refresh, .dec, .sel, .selb, .s_i, .s_ib, .s_q, .s_qb,
      .swap, .swapb, .ref_sel, .ref_selb, .en, .coarse, .fine, .pda, .lock
  );

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // loop model: each cell holds a phase; while en is high, the 600 MHz comparator compares the
  // connected cell's phase with the demanded phase of its code, and each decision steps the cell
  // three decisions later (about 5 ns of loop delay), which makes the usual limit cycle; while
  // coarse is high the steps are COARSE_STEPS times longer until the first decision unlike the one
  // before, and while fine is high only every fourth decision steps, as in the charge path
  real  stored[32];
  logic loop_stuck = 1'b0;
  logic [15:0] decisions = '0;
  int   loop_delay = 3;
  real  step_up = 0.25;
  real  step_down = 0.25;
  int   connected_k;
  int   fine_phase = 0;
  logic seen_up_model = 1'b0;
  logic seen_down_model = 1'b0;
  localparam int COARSE_STEPS = 6;
  logic turned_model = 1'b0;
  logic slewed_model = 1'b0;
  logic decisions_en = 1'b0;
  real  gear;

  function automatic int onehot_index(input logic [31:0] value);
    onehot_index = -1;
    for (int bit_index = 0; bit_index < 32; bit_index++)
      if (value[bit_index]) onehot_index = bit_index;
  endfunction

  initial for (int index = 0; index < 32; index++) stored[index] = 0.0;

  always #1.6667 begin
    connected_k = onehot_index(sel);
    if (connected_k >= 0) begin
      dec = loop_stuck || stored[connected_k] < (connected_k + 0.5) * 2.8125;
      if (en && coarse && decisions[loop_delay - 1] != decisions[loop_delay]) turned_model = 1'b1;
      gear = (coarse && !turned_model) ? COARSE_STEPS : 1.0;
      if (en && (!fine || fine_phase == 0))
        stored[connected_k] += gear * (decisions[loop_delay - 1] ? step_up : -step_down);
      fine_phase = fine ? (fine_phase + 1) % 4 : 0;
      // in the coarse gear the decisions count for fine from their first turn on
      if (en && coarse && !slewed_model && decisions[0] != dec && decisions_en) slewed_model = 1'b1;
      decisions = {decisions[14:0], dec};
      decisions_en = en;
      if (en && (!coarse || slewed_model)) begin
        seen_up_model   |= dec;
        seen_down_model |= !dec;
      end
    end
    if (!en) begin
      seen_up_model   = 1'b0;
      seen_down_model = 1'b0;
      slewed_model    = 1'b0;
    end
    if (!coarse) turned_model = 1'b0;
  end

  // coarse: high only with en, rises only as en rises, and then exactly when the state has not
  // been calibrated since reset (locked, or turned round during a refresh)
  logic [31:0] calibrated_model = '0;
  logic        in_refresh = 1'b0;
  logic        en_last = 1'b0;
  logic        coarse_last = 1'b0;
  int          coarse_rises = 0;

  always @(posedge clk) begin
    #0.5;
    if (!rst_n) calibrated_model = '0;
    if (!en) check(!coarse, "coarse high with en low");
    if (coarse && !coarse_last) begin
      check(en && !en_last, "coarse rose without en rising");
      coarse_rises++;
    end
    if (en && !en_last && sel != 0)
      check(coarse == !calibrated_model[onehot_index(sel)],
            $sformatf("coarse %0b at en for state %0d, calibrated %0b", coarse, onehot_index(sel),
                      calibrated_model[onehot_index(sel)]));
    if (en && sel != 0 && (lock || (in_refresh && fine))) calibrated_model[onehot_index(sel)] = 1'b1;
    en_last = en;
    coarse_last = coarse;
  end

  // fine: low while en is low, never before both decisions are seen after en rose (after the first
  // turn in the coarse gear), and high within two cycles of the second one (the two synchroniser
  // flops; the output flop takes the completing decision as it leaves them)
  // A same-cell relock (sel held through the break, no power-down) starts at the fine step as en
  // rises; no other en does.
  int   fine_late = 0;
  logic fine_at_en = 1'b0;
  logic en_last_f = 1'b0;
  logic sel_moved = 1'b0;
  logic [31:0] sel_last_f = '0;

  always @(posedge clk) begin
    #0.5;
    if (!en) check(!fine, "fine high with en low");
    if (!en && (sel != sel_last_f || sel == 0 || pda)) sel_moved = 1'b1;
    if (en && !en_last_f) begin
      fine_at_en = fine;
      if (fine) check(!sel_moved, "fine at en without a same-cell relock");
    end
    if (!en) fine_at_en = 1'b0;
    if (en) sel_moved = 1'b0;
    en_last_f = en;
    sel_last_f = sel;
    if (fine && !fine_at_en)
      check(seen_up_model && seen_down_model, "fine before both decisions were seen");
    fine_late = (en && seen_up_model && seen_down_model && !fine) ? fine_late + 1 : 0;
    check(fine_late <= 2, "fine not high two cycles after both decisions were seen");
  end

  // monitors that hold through every case
  logic [31:0] sel_before = '0;
  int          en_high_run = 0;
  int          since_make = 100;

  always @(posedge clk) begin
    #0.5;
    check($countones(sel) <= 1, "sel not one-hot");
    check(selb == ~sel && s_ib == ~s_i && s_qb == ~s_q && swapb == ~swap && ref_selb == ~ref_sel,
          "complement outputs");
    check($countones(ref_sel) == 1, "ref not one-hot");
    if (sel != sel_before && sel != 0 && sel_before != 0)
      check(1'b0, "make without break: sel moved from one cell to another");
    if (sel != sel_before && sel != 0) since_make = 0;
    else since_make++;
    if (since_make < N_BLANK) check(!en, "en high within the blank cycles after a make");
    if (en && sel == 0) check(1'b0, "en high with no cell connected");
    if (pda) check(!en && sel == 0, "en or sel while powered down");
    sel_before = sel;
    en_high_run = en ? en_high_run + 1 : 0;
  end

  // expected decode of a code
  task automatic check_decode(input logic [6:0] value, input string what);
    logic [1:0] q;
    logic [4:0] k;
    q = value[6:5];
    k = value[4:0];
    check(sel == (32'd1 << k), {what, ": sel"});
    check(s_i == (q == 0 || q == 3) && s_q == (q == 0 || q == 1), {what, ": signs"});
    check(swap == q[0], {what, ": swap"});
    check(ref_sel == (4'b0001 << 2'(q + k[4] + 2'd1)), {what, ": reference"});
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic wait_lock(input int limit, input string what);
    int waited = 0;
    while (!lock && waited < limit) begin
      cycles(1);
      waited++;
    end
    check(lock, {what, ": lock never rose"});
  endtask

  // a code change: break, make, blank, en; lock falls at once. A change within the connected
  // cell keeps sel through the break; any other breaks it.
  task automatic change_code(input logic [6:0] value, input string what);
    int waited = 0;
    logic [31:0] sel_prev;
    @(negedge clk);
    sel_prev = sel;
    code = value;
    while (en && waited < 40) begin
      @(posedge clk);
      #0.5;
      waited++;
    end
    check(!lock, {what, ": lock high after the break"});
    check(!fine, {what, ": fine high after the break"});
    if (sel_prev == (32'd1 << value[4:0])) check(sel == sel_prev, {what, ": same cell not kept"});
    else check(sel == 0, {what, ": no break cycle"});
    cycles(1);
    check_decode(value, what);
    check(!en, {what, ": en high at the make"});
    cycles((sel_prev == sel ? N_RELOCK : N_BLANK) - 1);
    check(!en, {what, ": en high during blanking"});
    cycles(1);
    check(en, {what, ": en not high after blanking"});
    if (sel_prev == sel) check(fine, {what, ": a same-cell relock not at the fine step"});
    else check(!fine, {what, ": fine high as en rises"});
  endtask

  // fine rises once the loop has turned round
  task automatic wait_fine(input int limit, input string what);
    int waited = 0;
    while (!fine && waited < limit) begin
      cycles(1);
      waited++;
    end
    check(fine, {what, ": fine never rose"});
  endtask

  initial begin
    logic [6:0] codes[8];

    // reset, then wake on code 2
    cycles(3);
    check(pda && !en && sel == 0 && !lock, "reset state");
    rst_n = 1'b1;
    cycles(2);
    check(pda, "pda released before the synchroniser");
    cycles(1);
    check(!pda, "pda not released after two cycles");
    check_decode(7'd2, "wake from reset");
    cycles(N_BIAS + N_BLANK - 1);
    check(!en, "en before bias and blank cycles");
    cycles(1);
    check(en, "en after bias and blank cycles");
    check(!fine, "fine as en rises after reset");
    check(coarse, "coarse as en rises for a state never calibrated");
    wait_fine(100, "first acquisition");
    wait_lock(200, "first lock");

    // a code step in every quadrant, and every code's decode
    codes = '{7'd46, 7'd82, 7'd126, 7'd18, 7'd50, 7'd0, 7'd31, 7'd127};
    foreach (codes[index]) begin
      change_code(codes[index], $sformatf("code %0d", codes[index]));
      // states 18 and 31 were calibrated at codes 82 and 31: a same-state step is not coarse
      check(coarse == !(codes[index] == 7'd18 || codes[index] == 7'd50 || codes[index] == 7'd127),
            $sformatf("code %0d: coarse at en", codes[index]));
      wait_fine(100, $sformatf("code %0d", codes[index]));
      wait_lock(300, $sformatf("code %0d", codes[index]));
    end
    for (int value = 0; value < 128; value++) begin
      change_code(value[6:0], $sformatf("sweep code %0d", value));
      cycles(MIN_TRACK);
    end

    // a change within the connected cell, then to another cell during the break: the kept
    // cell is broken first (the sel monitor fails a make without a break), then the new one made
    @(negedge clk);
    code = 7'd95;
    while (en) @(negedge clk);
    check(sel == (32'd1 << 31), "same-cell change: sel kept at the break");
    code = 7'd10;
    @(posedge clk);
    #0.5;
    check(sel == 0, "cell left during the break: no break cycle");
    cycles(1);
    check_decode(7'd10, "cell left during the break");
    cycles(N_BLANK);
    check(en, "cell left during the break: en after blanking");
    cycles(MIN_TRACK);

    // power-down with the clock stopped: cleared at once, no edge needed
    change_code(7'd18, "before pd");
    wait_lock(300, "before pd");
    @(negedge clk);
    clk_run = 1'b0;
    #2 pd = 1'b1;
    #1;
    check(!en && sel == 0 && pda && !lock, "pd with clocks stopped");
    #10000;
    check(!en && sel == 0 && pda && !lock, "pd held with clocks stopped");

    // a code change during power-down is made in full at wake; lock low until it locks again
    code = 7'd82;
    #100 clk_run = 1'b1;
    cycles(5);
    check(pda && sel == 0, "pd state absorbs the code change");
    pd = 1'b0;
    cycles(3);
    check(!pda, "wake");
    check_decode(7'd82, "wake after a code change in pd");
    check(!lock, "lock during wake");
    cycles(N_BIAS + N_BLANK);
    check(en, "en after wake");
    check(!lock, "lock at en after wake");
    check(!fine, "fine at en after wake");
    check(!coarse, "coarse at en after wake");
    wait_fine(100, "after wake");
    wait_lock(300, "after wake");

    // wake with the code unchanged: lock falls with pd and restarts with en
    pd = 1'b1;
    #1;
    check(!lock, "lock cleared by pd");
    cycles(20);
    pd = 1'b0;
    cycles(3);
    check_decode(7'd82, "wake with the code unchanged");
    cycles(N_BIAS + N_BLANK);
    check(en && !lock, "lock restarts with en after wake");
    wait_lock(300, "after wake with the code unchanged");

    // power-down during a make
    @(negedge clk);
    code = 7'd46;
    @(posedge clk);
    @(posedge clk);
    #0.2 pd = 1'b1;
    #1;
    check(!en && sel == 0 && pda && !lock, "pd during a make");
    cycles(4);
    pd = 1'b0;
    cycles(3);
    check_decode(7'd46, "wake after pd during a make");
    cycles(N_BIAS + N_BLANK);
    check(en, "en after pd during a make");

    // fast code toggling: every change waits for MIN_TRACK cycles of en (checked below)
    for (int index = 0; index < 24; index++) begin
      @(negedge clk);
      code = index[0] ? 7'd31 : 7'd0;
      cycles(4);
    end
    cycles(40);

    // refresh: states 0..31 in quadrant 0, lock low, then back to the user's code
    code = 7'd100;
    cycles(40);
    wait_lock(300, "before refresh");
    wait_fine(100, "before refresh");
    in_refresh = 1'b1;
    refresh = 1'b1;
    cycles(4);
    refresh = 1'b0;
    begin : walk
      int seen, expect_k, waited;
      seen = 0;
      expect_k = 0;
      waited = 0;
      while (seen < 32 && waited < 2000) begin
        cycles(1);
        waited++;
        check(!lock || seen == 0, "lock high during refresh");
        if (sel != 0 && onehot_index(sel) == expect_k && s_i && s_q && !swap) begin
          check(!fine, $sformatf("fine high as refresh makes state %0d", expect_k));
          seen++;
          expect_k++;
          while (sel != 0 && waited < 2000) begin
            cycles(1);
            waited++;
          end
        end
      end
      check(seen == 32, $sformatf("refresh visited %0d of 32 states", seen));
    end
    cycles(10);
    in_refresh = 1'b0;
    check_decode(7'd100, "back from refresh");
    wait_lock(300, "after refresh");
    check(calibrated_model == '1, "a state did not turn round in the first refresh");

    // a later refresh starts every state at the tracking step
    coarse_rises = 0;
    in_refresh = 1'b1;
    refresh = 1'b1;
    cycles(4);
    refresh = 1'b0;
    cycles(32 * 20 + 40);
    in_refresh = 1'b0;
    check(coarse_rises == 0, $sformatf("coarse rose %0d times in a later refresh", coarse_rises));
    wait_lock(300, "after the later refresh");

    // a slower limit cycle with unequal up and down steps still locks
    loop_delay = 8;
    step_up = 0.1;
    step_down = 0.3;
    change_code(7'd77, "slow limit cycle");
    wait_lock(300, "slow limit cycle");
    loop_delay = 3;
    step_up = 0.25;
    step_down = 0.25;

    // a loop that never dithers never locks; the comparator is stuck from before the make, so
    // no decision from the blank cycles reaches the synchroniser unlike the rest
    loop_stuck = 1'b1;
    change_code(7'd60, "stuck loop");
    cycles(200);
    check(!lock, "lock with a stuck comparator");
    check(!fine, "fine with a stuck comparator");
    loop_stuck = 1'b0;
    wait_lock(300, "after the stuck loop");

    // reset clears the calibrated states; pd keeps them (checked at the wakes above)
    rst_n = 1'b0;
    cycles(3);
    check(!coarse && !en, "coarse or en in reset");
    rst_n = 1'b1;
    cycles(3 + N_BIAS + N_BLANK);
    check(en && coarse, "coarse at en after reset for a state calibrated before it");
    wait_lock(300, "after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // the break that follows a change must come after MIN_TRACK cycles of en
  int en_before_break = 0;

  always @(posedge clk) begin
    #0.5;
    if (!en && !pd && en_before_break > 0 && en_before_break < MIN_TRACK)
      check(1'b0, $sformatf("en dropped after %0d cycles, fewer than MIN_TRACK", en_before_break));
    en_before_break = en ? en_before_break + 1 : 0;
  end

  initial begin
    #5_000_000;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
