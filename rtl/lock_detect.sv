`timescale 1ps / 1ps

module lock_detect #(
    parameter int HITS = 16,
    parameter int STALL_EDGES = 3
) (
    input  logic ref_clk,
    input  logic fb,
    input  logic early,
    input  logic late,
    input  logic enable,
    output logic lock
);

  logic window;
  logic [1:0] window_sync;
  logic fb_toggle;
  logic [1:0] fb_toggle_sync;
  logic fb_toggle_seen;
  logic hit;
  logic [$clog2(HITS+1)-1:0] hits;
  logic lock_ref;

  logic ref_toggle;
  logic [1:0] ref_toggle_sync;
  logic ref_toggle_seen;
  logic ref_seen;
  logic ref_started;
  logic [$clog2(STALL_EDGES+1)-1:0] idle_edges;
  logic [$clog2(STALL_EDGES+1)-1:0] idle_next;
  logic ref_stalled;
  logic ref_domain_reset_n;

  // early rises one vco period before fb and late one after, so the window has no glitch
  assign window = early & ~late;

  // fb activity, seen by the reference domain
  always_ff @(negedge fb or negedge enable)
    if (!enable) fb_toggle <= 1'b0;
    else fb_toggle <= ~fb_toggle;

  // reference activity, seen by the fb domain
  always_ff @(posedge ref_clk or negedge enable)
    if (!enable) ref_toggle <= 1'b0;
    else ref_toggle <= ~ref_toggle;

  // stopped reference
  // The synchroniser already hides one fb period, so a stall is declared one
  // idle edge early. Counting starts with the first reference edge seen, to
  // avoid a false stall while the synchroniser fills after enable.
  assign ref_seen = ref_toggle_sync[1] != ref_toggle_seen;
  assign idle_next = (ref_seen || !ref_started) ? '0
                   : (idle_edges == STALL_EDGES[$bits(idle_edges)-1:0]) ? idle_edges
                   : idle_edges + 1'b1;

  always_ff @(posedge fb or negedge enable)
    if (!enable) begin
      ref_toggle_sync <= '0;
      ref_toggle_seen <= 1'b0;
      ref_started <= 1'b0;
      idle_edges <= '0;
      ref_stalled <= 1'b0;
    end else begin
      ref_toggle_sync <= {ref_toggle_sync[0], ref_toggle};
      ref_toggle_seen <= ref_toggle_sync[1];
      ref_started <= ref_started | ref_seen;
      idle_edges <= idle_next;
      ref_stalled <= idle_next >= STALL_EDGES[$bits(idle_edges)-1:0] - 1'b1;
    end

  // a stalled reference clears the reference domain, which has no edge to do it itself
  assign ref_domain_reset_n = enable & ~ref_stalled;

  // hit counting
  assign hit = window_sync[1] && (fb_toggle_sync[1] != fb_toggle_seen);

  always_ff @(posedge ref_clk or negedge ref_domain_reset_n)
    if (!ref_domain_reset_n) begin
      window_sync <= '0;
      fb_toggle_sync <= '0;
      fb_toggle_seen <= 1'b0;
      hits <= '0;
      lock_ref <= 1'b0;
    end else begin
      window_sync <= {window_sync[0], window};
      fb_toggle_sync <= {fb_toggle_sync[0], fb_toggle};
      fb_toggle_seen <= fb_toggle_sync[1];
      if (!hit) begin
        hits <= '0;
        lock_ref <= 1'b0;
      end else if (hits != HITS[$bits(hits)-1:0]) begin
        hits <= hits + 1'b1;
        lock_ref <= (hits == HITS[$bits(hits)-1:0] - 1'b1);
      end
    end

  assign lock = lock_ref;

endmodule
