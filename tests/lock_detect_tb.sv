`timescale 1ps / 1ps

module lock_detect_tb;

  localparam int REF_PS = 6400;
  localparam int VCO_PS = REF_PS / 8;

  // first reference edge after enable rises at which lock is asserted:
  // two synchroniser edges, a toggle history edge and sixteen hits
  localparam int LOCK_EDGE = 19;

  logic ref_clk = 1'b0;
  logic fb = 1'b0;
  logic early = 1'b0;
  logic late = 1'b0;
  logic enable;
  logic lock;

  bit ref_running = 1'b0;
  bit divider_running = 1'b0;
  int ref_edges = 0;
  int lock_edge = 0;
  int passed = 0;
  int failed = 0;

  lock_detect dut (
      .ref_clk(ref_clk),
      .fb(fb),
      .early(early),
      .late(late),
      .enable(enable),
      .lock(lock)
  );

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
      $display("pass: %s", what);
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // reference
  always begin
    #(REF_PS / 2);
    if (ref_running) ref_clk = 1'b1;
    #(REF_PS / 2);
    ref_clk = 1'b0;
  end

  // lock is read just after the edge that may have set it
  always @(posedge ref_clk) begin
    ref_edges++;
    #1;
    if (lock && lock_edge == 0) lock_edge = ref_edges;
  end

  // Johnson divider phases from a vco tick: fb rises as index turns 0,
  // early one tick before and late one tick after
  int index = 4;
  int shift_ps = 0;

  always begin
    #(VCO_PS);
    if (shift_ps != 0) begin
      #(shift_ps);
      shift_ps = 0;
    end
    index = (index + 1) % 8;
    early = divider_running && (index == 7 || index <= 2);
    fb = divider_running && index <= 3;
    late = divider_running && index >= 1 && index <= 4;
  end

  initial begin
    // reset
    #1 enable = 1'b0;
    #1000;
    check(lock === 1'b0, "lock is 0, not unknown, while enable is low");

    // lock from aligned edges
    ref_running = 1'b1;
    divider_running = 1'b1;
    #(10 * REF_PS);
    check(lock === 1'b0, "lock stays low while enable is low");
    // enable away from the fb edges, so the first toggle is not a race
    @(negedge ref_clk);
    #(REF_PS / 4);
    enable = 1'b1;
    ref_edges = 0;
    lock_edge = 0;
    #(40 * REF_PS);
    check(lock === 1'b1, "lock rises with aligned edges");
    check(lock_edge == LOCK_EDGE, $sformatf("lock rises at reference edge %0d (seen %0d)", LOCK_EDGE, lock_edge));

    // one miss clears lock
    shift_ps = 3 * VCO_PS;
    #(4 * REF_PS);
    check(lock === 1'b0, "lock falls when fb lies outside the window");
    shift_ps = REF_PS - 3 * VCO_PS;
    #(40 * REF_PS);
    check(lock === 1'b1, "lock returns once fb is back in the window");

    // stopped reference
    @(posedge ref_clk);
    ref_running = 1'b0;
    #(5 * REF_PS + 100);
    check(lock === 1'b0, "lock falls within 4 fb periods of the first missing reference edge");
    ref_running = 1'b1;
    #(40 * REF_PS);
    check(lock === 1'b1, "lock returns when the reference restarts");

    // stalled divider with the window frozen open
    enable = 1'b0;
    divider_running = 1'b0;
    #(2 * REF_PS);
    force early = 1'b1;
    force late = 1'b0;
    force fb = 1'b0;
    @(negedge ref_clk);
    enable = 1'b1;
    #(100 * REF_PS);
    check(lock === 1'b0, "lock never rises with early and late frozen at 1 and 0");
    release fb;
    force fb = 1'b1;
    #(100 * REF_PS);
    check(lock === 1'b0, "lock never rises with fb frozen high and the window open");
    release early;
    release late;
    release fb;

    $display("lock_detect_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lock_detect_tb failed");
    $finish;
  end

endmodule
