`timescale 1ps / 1ps

module lock_detect_reset_tb;

  localparam int REF_PS = 6400;
  localparam int VCO_PS = REF_PS / 8;
  localparam int HITS = 16;
  localparam int STALL_EDGES = 3;

  // lock can rise at the 18th reference edge after enable at the earliest, and an edge
  // that coincides with the rise of enable may or may not count, so 16 are checked
  localparam int QUIET_EDGES = 16;

  localparam int SCENARIO_PS = 48 * REF_PS;
  localparam int DROP_STEP_PS = 397;

  localparam int LOCKING = 0;
  localparam int MISSING = 1;
  localparam int REF_STOPPED = 2;
  localparam int DIVIDER_STALLED = 3;
  localparam int LATE_REFERENCE = 4;
  localparam int RANDOM = 5;
  localparam int SCENARIOS = 6;

  logic ref_clk = 1'b0;
  logic fb = 1'b0;
  logic early = 1'b0;
  logic late = 1'b0;
  logic enable;
  logic enable_x;
  logic lock;
  logic lock_x;

  lock_detect dut (
      .ref_clk(ref_clk),
      .fb(fb),
      .early(early),
      .late(late),
      .enable(enable),
      .lock(lock)
  );

  // a second detector clocked for a while with enable high and every register unknown
  lock_detect dut_x (
      .ref_clk(ref_clk),
      .fb(fb),
      .early(early),
      .late(late),
      .enable(enable_x),
      .lock(lock_x)
  );

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int high_in_reset = 0;
  int early_locks = 0;
  int drops = 0;
  int seed = 1;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // reference
  bit ref_running = 1'b1;
  bit ref_stop_high = 1'b0;

  always begin
    #(REF_PS / 2);
    if (ref_running) ref_clk = 1'b1;
    #(REF_PS / 2);
    if (ref_running || !ref_stop_high) ref_clk = 1'b0;
  end

  // Johnson divider phases from a vco tick: fb rises as index turns 0,
  // early one tick before and late one tick after
  int index = 4;
  int shift_ps = 0;
  int phase_ps = 0;
  bit divider_frozen = 1'b0;
  logic frozen_fb = 1'b0;

  always begin
    #(VCO_PS);
    if (shift_ps != 0) begin
      #(shift_ps);
      phase_ps = (phase_ps + shift_ps) % REF_PS;
      shift_ps = 0;
    end
    index = (index + 1) % 8;
    if (divider_frozen) begin
      early = 1'b1;
      late = 1'b0;
      fb = frozen_fb;
    end else begin
      early = (index == 7 || index <= 2);
      fb = index <= 3;
      late = index >= 1 && index <= 4;
    end
  end

  // fb back on the reference grid at the next tick
  task automatic realign();
    shift_ps = (REF_PS - phase_ps) % REF_PS;
    #(2 * VCO_PS);
  endtask

  // unknown lock, sampled 1 ps after every input change from 1 ps after each detector's first fall of enable
  bit armed = 1'b0;
  bit armed_x = 1'b0;

  always @(ref_clk, fb, early, late, enable, enable_x, lock, lock_x) begin
    #1;
    if ((armed && $isunknown(lock)) || (armed_x && $isunknown(lock_x))) unknown_outputs++;
  end

  // lock high while enable is low, checked 1 ps after each change of enable
  logic reset_held;
  assign #1 reset_held = enable === 1'b0;

  always @(lock or reset_held) if (armed && reset_held && lock !== 1'b0) high_in_reset++;

  // lock from the first reference edges after enable rises
  int edges_since_enable = 0;

  always @(posedge ref_clk) begin
    edges_since_enable++;
    #1;
    if (armed && enable === 1'b1 && edges_since_enable <= QUIET_EDGES && lock !== 1'b0) early_locks++;
  end

  // states reached when enable falls
  bit [HITS:0] hits_seen = '0;
  bit [STALL_EDGES:0] idle_seen = '0;
  bit [1:0] lock_seen = '0;
  bit [1:0] stalled_seen = '0;
  bit [1:0] started_seen = '0;
  bit [1:0] window_seen = '0;

  task automatic record_state();
    if (!$isunknown(dut.hits) && dut.hits <= HITS) hits_seen[dut.hits] = 1'b1;
    if (!$isunknown(dut.idle_edges) && dut.idle_edges <= STALL_EDGES) idle_seen[dut.idle_edges] = 1'b1;
    if (!$isunknown(dut.lock_ref)) lock_seen[dut.lock_ref] = 1'b1;
    if (!$isunknown(dut.ref_stalled)) stalled_seen[dut.ref_stalled] = 1'b1;
    if (!$isunknown(dut.ref_started)) started_seen[dut.ref_started] = 1'b1;
    if (!$isunknown(dut.window_sync[1])) window_seen[dut.window_sync[1]] = 1'b1;
  endtask

  task automatic drop_enable();
    record_state();
    enable = 1'b0;
    drops++;
  endtask

  // input sequences, each run for SCENARIO_PS from the rise of enable
  task automatic stimulus(input int kind);
    case (kind)
      LOCKING: #(SCENARIO_PS);
      MISSING: begin
        #(26 * REF_PS);
        shift_ps = 3 * VCO_PS;
        #(6 * REF_PS);
        shift_ps = VCO_PS / 2;
        #(6 * REF_PS);
        realign();
        #(SCENARIO_PS - 38 * REF_PS - 2 * VCO_PS);
      end
      REF_STOPPED: begin
        #(24 * REF_PS);
        ref_stop_high = 1'b0;
        ref_running = 1'b0;
        #(8 * REF_PS);
        ref_running = 1'b1;
        #(10 * REF_PS);
        ref_stop_high = 1'b1;
        ref_running = 1'b0;
        #(3 * REF_PS);
        ref_running = 1'b1;
        ref_stop_high = 1'b0;
        #(SCENARIO_PS - 45 * REF_PS);
      end
      DIVIDER_STALLED: begin
        #(5 * REF_PS);
        frozen_fb = 1'b0;
        divider_frozen = 1'b1;
        #(18 * REF_PS);
        frozen_fb = 1'b1;
        #(18 * REF_PS);
        divider_frozen = 1'b0;
        #(SCENARIO_PS - 41 * REF_PS);
      end
      LATE_REFERENCE: begin
        ref_running = 1'b0;
        #(5 * REF_PS + 1234);
        ref_running = 1'b1;
        #(SCENARIO_PS - 5 * REF_PS - 1234);
      end
      RANDOM: begin
        int elapsed = 0;
        while (elapsed < SCENARIO_PS) begin
          int span;
          int choice;
          span = REF_PS + ($unsigned($random(seed)) % (4 * REF_PS));
          choice = $unsigned($random(seed)) % 8;
          case (choice)
            0: shift_ps = 1 + $unsigned($random(seed)) % REF_PS;
            1: ref_running = 1'b0;
            2: ref_running = 1'b1;
            3: begin
              frozen_fb = $random(seed) & 1;
              divider_frozen = 1'b1;
            end
            4: divider_frozen = 1'b0;
            5: ref_stop_high = $random(seed) & 1;
            default: ;
          endcase
          #(span);
          elapsed += span;
        end
        ref_running = 1'b1;
      end
      default: $fatal(1, "unknown scenario %0d", kind);
    endcase
  endtask

  // clocks back to a locked-capable state with enable low
  task automatic restore();
    ref_running = 1'b1;
    ref_stop_high = 1'b0;
    divider_frozen = 1'b0;
    realign();
  endtask

  // one rise of enable, a sequence and a fall at drop_ps (at_edge > 0: that many reference edges after the rise, then drop_ps)
  task automatic cycle(input int kind, input int drop_ps, input int at_edge, input int rise_phase_ps);
    int unknown_before;
    int high_before;
    int early_before;

    restore();
    @(posedge ref_clk);
    #(rise_phase_ps);
    unknown_before = unknown_outputs;
    high_before = high_in_reset;
    early_before = early_locks;
    edges_since_enable = 0;
    enable = 1'b1;
    fork
      if (at_edge > 0) begin
        repeat (at_edge) @(posedge ref_clk);
        #(drop_ps);
        drop_enable();
      end else begin
        #(drop_ps);
        drop_enable();
      end
      stimulus(kind);
    join
    if (enable !== 1'b0) drop_enable();

    // enable stays low over some edges with the clocks back
    restore();
    #(3 * REF_PS + (drop_ps % VCO_PS));
    check(unknown_outputs == unknown_before && high_in_reset == high_before && early_locks == early_before,
          $sformatf("scenario %0d, fall at %0d ps (reference edge %0d), rise %0d ps after a reference edge: lock known, 0 in reset and for %0d edges after",
                    kind, drop_ps, at_edge, rise_phase_ps, QUIET_EDGES));
  endtask

  initial begin
    // every register unknown at time 0; a nonblocking drive, so that each
    // always_ff is already waiting for the fall
    enable <= 1'b0;
    enable_x = 1'b1;
    #1;
    armed = 1'b1;
    check(lock === 1'b0, "lock is 0 one picosecond after enable falls at time 0");
    #(5 * REF_PS + 321);
    check(lock === 1'b0, "lock stays 0 with enable low from time 0");
    check($isunknown(lock_x), "lock starts unknown with enable high and no reset");
    enable_x = 1'b0;
    #1;
    armed_x = 1'b1;
    check(lock_x === 1'b0, "lock is 0 one picosecond after enable falls from an unknown state");
    #(2 * REF_PS);
    enable_x = 1'bx;
    #1;
    enable_x = 1'b0;
    #1;
    check(lock_x === 1'b0, "lock is 0 after enable falls from x");
    force enable_x = enable;

    // falls swept through each sequence, and at reference edges
    for (int kind = 0; kind < SCENARIOS; kind++) begin
      for (int drop = 0; drop < SCENARIO_PS; drop += DROP_STEP_PS)
        cycle(kind, drop, 0, (drop / DROP_STEP_PS) * 293 % REF_PS);
      for (int at_edge = 1; at_edge <= 44; at_edge++) begin
        cycle(kind, 0, at_edge, 0);
        cycle(kind, 1, at_edge, REF_PS / 2);
        cycle(kind, REF_PS - 1, at_edge, 1);
        cycle(kind, REF_PS / 2, at_edge, REF_PS - 1);
      end
    end

    check(&hits_seen, $sformatf("every hit count 0 to %0d reached at a fall (%b)", HITS, hits_seen));
    check(&idle_seen, $sformatf("every idle count 0 to %0d reached at a fall (%b)", STALL_EDGES, idle_seen));
    check(&lock_seen, "lock 0 and 1 at a fall");
    check(&stalled_seen, "stall flag 0 and 1 at a fall");
    check(&started_seen, "reference seen and not yet seen at a fall");
    check(&window_seen, "window closed and open at a fall");

    $display("lock_detect_reset_tb: %0d falls of enable, %0d lock high in reset, %0d lock in the first %0d edges",
             drops, high_in_reset, early_locks, QUIET_EDGES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
