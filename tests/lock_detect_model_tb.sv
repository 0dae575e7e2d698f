`timescale 1ps / 1fs

module lock_detect_model_tb;

  localparam int HITS = 16;
  // a window sampled at one reference edge is counted two edges later, after the
  // two synchroniser stages
  localparam int LATENCY = 2;
  localparam int MAX_EDGES = 4096;

  // budgets in reference edges
  localparam int SLEW_EDGES_MIN = 20;
  localparam int LOCK_EDGES_MAX = 1000;
  localparam int RELOCK_EDGES_MAX = 1000;
  localparam int STALL_EDGES = 100;
  localparam int STOP_FB_PERIODS = 4;
  localparam real SLEW_TOLERANCE = 0.01;
  localparam int RUN_LIMIT_US = 40;

  logic ref_clk = 1'b0;
  logic enable = 1'b0;
  logic clk_out;
  logic model_fb;
  logic model_early;
  logic model_late;
  logic fb;
  logic early;
  logic late;
  logic lock;

  pll_model model (
      .ref_clk(ref_clk),
      .enable(enable),
      .clk_out(clk_out),
      .fb(model_fb),
      .early(model_early),
      .late(model_late)
  );

  // the divider's phases on their way to the detector, frozen here for a stall
  bit stalled = 1'b0;
  logic stalled_fb = 1'b0;

  assign fb = stalled ? stalled_fb : model_fb;
  assign early = stalled ? 1'b1 : model_early;
  assign late = stalled ? 1'b0 : model_late;

  lock_detect detector (
      .ref_clk(ref_clk),
      .fb(fb),
      .early(early),
      .late(late),
      .enable(enable),
      .lock(lock)
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what, input string seen);
    checks++;
    if (condition) begin
      $display("pass: %s (%s)", what, seen);
    end else begin
      failures++;
      $display("FAIL: %s (%s)", what, seen);
    end
  endtask

  // reference, its edges half a picosecond off the model's 1 ps grid so that no
  // input of the detector changes at a reference edge
  real ref_ps;
  real vco_ps;
  real step_ps = 0;
  bit ref_running = 1'b1;

  bit reference_set = 1'b0;

  initial begin
    string path;
    string line;
    int file;
    real value;
    real ref_period;
    ref_period = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, file) != 0)
      if ($sscanf(line, "ref_period %f", value) == 1) ref_period = value;
    $fclose(file);
    if (ref_period <= 0) $fatal(1, "%s gives no ref_period", path);
    ref_ps = ref_period * 1e12;
    vco_ps = ref_ps / 8;
    reference_set = 1'b1;
    #0.5;
    forever begin
      #(ref_ps / 2);
      if (step_ps != 0) begin
        #(step_ps);
        step_ps = 0;
      end
      if (ref_running) ref_clk = 1'b1;
      #(ref_ps / 2);
      ref_clk = 1'b0;
    end
  end

  // the edge rule: a reference edge counts when the window is open at it and fb has
  // fallen an odd number of times since the previous reference edge
  bit fb_toggle = 1'b0;

  always @(negedge fb or negedge enable)
    if (!enable) fb_toggle <= 1'b0;
    else fb_toggle <= ~fb_toggle;

  int edge_count = 0;
  bit in_window [MAX_EDGES];
  bit counted [MAX_EDGES];
  bit lock_after [MAX_EDGES];
  bit expected_after [MAX_EDGES];
  real phase_ps [MAX_EDGES];
  real fb_period_ps [MAX_EDGES];
  bit last_toggle = 1'b0;
  int run = 0;
  real fb_rise_ps = 0;

  real fb_period_now = 0;

  always @(posedge fb) begin
    if (fb_rise_ps > 0) fb_period_now = $realtime - fb_rise_ps;
    fb_rise_ps = $realtime;
  end

  always @(posedge enable) begin
    edge_count = 0;
    last_toggle = 1'b0;
    run = 0;
    fb_rise_ps = 0;
    fb_period_now = 0;
  end

  always @(posedge ref_clk) begin
    if (enable === 1'b1 && edge_count < MAX_EDGES - 1) begin
      edge_count++;
      in_window[edge_count] = early & ~late;
      counted[edge_count] = in_window[edge_count] && fb_toggle != last_toggle;
      last_toggle = fb_toggle;
      // the last rise of fb, taken a reference period on when it lies more than half a period back
      phase_ps[edge_count] = fb_rise_ps - $realtime;
      if (phase_ps[edge_count] < -ref_ps / 2) phase_ps[edge_count] += ref_ps;
      fb_period_ps[edge_count] = fb_period_now;
      if (edge_count > LATENCY && counted[edge_count-LATENCY]) run++;
      else run = 0;
      expected_after[edge_count] = run >= HITS;
      #1;
      lock_after[edge_count] = lock;
    end
  end

  // rises of lock between reference edges
  int stray_rises = 0;

  always @(posedge lock) begin
    #0.25;
    if (ref_clk !== 1'b1) stray_rises++;
  end

  function automatic int first_lock(input int from, input int to);
    for (int k = from; k <= to; k++) if (lock_after[k]) return k;
    return 0;
  endfunction

  function automatic int first_expected(input int from, input int to);
    for (int k = from; k <= to; k++) if (expected_after[k]) return k;
    return 0;
  endfunction

  function automatic int first_unlocked(input int from, input int to);
    for (int k = from; k <= to; k++) if (!lock_after[k]) return k;
    return 0;
  endfunction

  // the loop slews until fb's period first comes within SLEW_TOLERANCE of ref's
  function automatic int first_on_frequency(input int from, input int to);
    for (int k = from; k <= to; k++)
      if (fb_period_ps[k] > (1.0 - SLEW_TOLERANCE) * ref_ps && fb_period_ps[k] < (1.0 + SLEW_TOLERANCE) * ref_ps)
        return k;
    return 0;
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(posedge ref_clk);
    #2;
  endtask

  task automatic wait_lock(input int limit, output int edge_seen);
    int start;
    start = edge_count;
    edge_seen = 0;
    while (edge_count - start < limit && lock !== 1'b1) wait_edges(1);
    if (lock === 1'b1) edge_seen = edge_count;
  endtask

  // a run that hangs on an edge that never comes
  initial begin
    #(RUN_LIMIT_US * 1e6);
    $fatal(1, "the testbench passed its %0d us limit", RUN_LIMIT_US);
  end

  int lock_edge;
  int expected_edge;
  int slew_edges;
  int step_edge;
  int fall_edge;
  int expected_fall;
  int edge_seen;
  int fb_rises;
  real last_ref;
  real missing_ref;
  bit rose;
  bit stayed_low;

  initial begin
    wait (reference_set);
    #(4 * ref_ps + 200);

    // slew from a discharged filter
    check(model.vctrl == 0.0 && lock === 1'b0, "vctrl at 0 and lock low before enable",
          $sformatf("vctrl %.4f V, lock %b", model.vctrl, lock));
    @(negedge ref_clk);
    #(ref_ps / 4);
    enable = 1'b1;
    wait_lock(LOCK_EDGES_MAX, lock_edge);
    slew_edges = first_on_frequency(1, edge_count) - 1;
    check(slew_edges >= SLEW_EDGES_MIN && first_lock(1, slew_edges) == 0,
          "lock stays low while the loop slews from a discharged filter",
          $sformatf("%0d reference edges before fb came within %.0f%% of the reference period, lock first high at edge %0d",
                    slew_edges, 100 * SLEW_TOLERANCE, lock_edge));

    // first lock
    expected_edge = first_expected(1, edge_count);
    check(lock_edge != 0 && lock_edge == expected_edge,
          $sformatf("lock rises %0d edges after the %0dth consecutive reference edge with fb in the window",
                    LATENCY, HITS),
          $sformatf("expected edge %0d, seen %0d, fb about %.1f ps from ref there, vctrl %.4f V",
                    expected_edge, lock_edge, phase_ps[lock_edge > 0 ? lock_edge : 1], model.vctrl));
    check(lock_edge != 0 && first_lock(1, lock_edge) == lock_edge && stray_rises == 0,
          "lock never rises before that edge",
          $sformatf("first high at edge %0d, %0d rises between reference edges", lock_edge, stray_rises));

    // phase step of ref, 2.5 vco periods against a window of one either side
    wait_edges(30);
    check(lock === 1'b1, "lock holds for 30 edges in lock", $sformatf("lock %b at edge %0d", lock, edge_count));
    step_ps = $floor(2.5 * vco_ps);
    step_edge = edge_count + 1;
    wait_edges(8);
    fall_edge = first_unlocked(step_edge, edge_count);
    expected_fall = 0;
    for (int k = step_edge; k <= edge_count && expected_fall == 0; k++) if (!expected_after[k]) expected_fall = k;
    check(fall_edge != 0 && fall_edge == expected_fall && !in_window[step_edge],
          $sformatf("lock falls on a %.0f ps phase step of ref", $floor(2.5 * vco_ps)),
          $sformatf("step at edge %0d, fb %.1f ps from ref there, expected fall at edge %0d, seen %0d",
                    step_edge, phase_ps[step_edge], expected_fall, fall_edge));

    // stopped reference, once the loop has locked again
    wait_lock(RELOCK_EDGES_MAX, edge_seen);
    wait_edges(20);
    @(posedge ref_clk);
    last_ref = $realtime;
    ref_running = 1'b0;
    missing_ref = last_ref + ref_ps;
    rose = lock === 1'b1;
    #(missing_ref - $realtime);
    fb_rises = 0;
    while (fb_rises < STOP_FB_PERIODS) begin
      @(posedge fb);
      fb_rises++;
      #1;
      if (lock !== 1'b1) break;
    end
    check(rose && lock === 1'b0, $sformatf("lock falls within %0d fb periods of a stopped reference", STOP_FB_PERIODS),
          $sformatf("locked at the stop %b, lock %b after %0d fb rises, %.1f ns after the first missing edge",
                    rose, lock, fb_rises, ($realtime - missing_ref) / 1000));

    // divider stalled from enable: window frozen open, fb frozen low then high
    enable = 1'b0;
    ref_running = 1'b1;
    #(4 * ref_ps);
    check(lock === 1'b0, "lock low while enable is low", $sformatf("lock %b", lock));
    stalled_fb = 1'b0;
    stalled = 1'b1;
    @(negedge ref_clk);
    #(ref_ps / 4);
    enable = 1'b1;
    wait_edges(STALL_EDGES);
    stalled_fb = 1'b1;
    wait_edges(STALL_EDGES);
    check(first_lock(1, edge_count) == 0 && lock === 1'b0 && stray_rises == 0,
          "lock never rises with the divider stalled (early 1, late 0, fb held low then high)",
          $sformatf("%0d reference edges, lock first high at edge %0d, model vctrl %.4f V",
                    edge_count, first_lock(1, edge_count), model.vctrl));

    // released, the same run locks, so the stall check was not blind
    stalled = 1'b0;
    wait_lock(RELOCK_EDGES_MAX, edge_seen);
    check(edge_seen != 0, "lock rises once the stall is released",
          $sformatf("lock at edge %0d", edge_seen));

    // stall in lock, phases frozen where they stand
    wait_edges(10);
    stalled_fb = fb;
    stalled = 1'b1;
    step_edge = edge_count + 1;
    wait_edges(STALL_EDGES);
    fall_edge = first_unlocked(step_edge, edge_count);
    stayed_low = fall_edge != 0 && first_lock(fall_edge, edge_count) == 0;
    check(lock === 1'b0 && stayed_low && fall_edge <= step_edge + LATENCY + 1,
          "lock falls and stays low when the divider stalls in lock",
          $sformatf("stall at edge %0d with fb %b, lock low from edge %0d", step_edge, stalled_fb, fall_edge));
    stalled = 1'b0;

    $display("lock_detect_model_tb: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
