`timescale 1ps/1fs

module model_top;
  logic ref_clk;
  logic enable;
  logic clk_out;
  logic fb;
  logic early;
  logic late;

  pll_model dut (.ref_clk, .enable, .clk_out, .fb, .early, .late);

  string edges_path;
  int edges;
  real ref_delay;
  real enable_at;
  real stop;
  real now;

  initial begin
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "no edge file: give +edges=FILE");
    if (!$value$plusargs("ref_delay=%f", ref_delay)) $fatal(1, "no first reference edge: give +ref_delay=SECONDS");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no stop time: give +stop=SECONDS");
    if (!$value$plusargs("enable_at=%f", enable_at)) enable_at = 0;
    edges = $fopen(edges_path, "w");
    if (edges == 0) $fatal(1, "cannot write %s", edges_path);
    ref_clk = 0;
    enable = enable_at > 0 ? 0 : 1;
    wait (dut.loaded);
    fork
      if (enable_at > 0) begin
        #(enable_at * 1e12);
        enable = 1;
        now = $realtime;
        $fdisplay(edges, "enable %.15e", now * 1e-12);
      end
      begin
        #(ref_delay * 1e12);
        forever begin
          ref_clk = 1;
          #(dut.ref_period * 0.5e12);
          ref_clk = 0;
          #(dut.ref_period * 0.5e12);
        end
      end
      begin
        #(stop * 1e12);
        now = $realtime;
        $fdisplay(edges, "clamped %.6e", dut.clamped_time);
        $fdisplay(edges, "end %.15e %.6f", now * 1e-12, dut.vctrl);
        $fclose(edges);
        $finish;
      end
    join
  end

  // edge times as the model interpolated them
  // $realtime is read into a variable first, because Verilator rounds it to whole ps inside an expression
  always @(posedge ref_clk) begin
    real when;
    when = $realtime;
    $fdisplay(edges, "ref %.15e %.6f", when * 1e-12, dut.vctrl);
  end
  always @(posedge fb) $fdisplay(edges, "fb %.15e", dut.fb_rise_time);

endmodule
