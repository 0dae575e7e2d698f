`timescale 1ps/1fs

module pll_model #(
    parameter real STEP_PS = 1.0
) (
    input  logic ref_clk,
    input  logic enable,      // low: divider to 0000, filter discharged, pfd reset
    output logic clk_out,
    output logic fb,          // johnson q1
    output logic early,       // johnson q0
    output logic late         // johnson q2
);
  localparam int TABLE_SIZE = 64;
  localparam int TUNING = 0;
  localparam int UP = 1;
  localparam int DOWN = 2;
  localparam int VI_ORDER = 3;

  real vctrl;
  real vc1;
  real vtune;           // vctrl through the v-to-i filter, where the tuning table is read

  // parameter file
  real vdd;
  real ref_period;
  int divide;
  real reset_pulse;
  real late_cut;
  real late_span;
  real r;
  real c1;
  real c2;
  real vi_b [3];        // 1, b1, b2 of the v-to-i filter's numerator
  real vi_a [4];        // 1, a1, a2, a3 of its denominator
  bit filtered;
  real table_v [3 * TABLE_SIZE];
  real table_y [3 * TABLE_SIZE];
  int table_n [3];
  int hint [3];
  bit loaded;

  // range common to the three tables
  real vctrl_low;
  real vctrl_high;

  // filter constants for one step
  real step;
  real c_total;
  real split_decay;
  real split_gain;

  // v-to-i filter as a companion-form state space, its time scaled by a1
  real vi_f [VI_ORDER * VI_ORDER];
  real vi_g [VI_ORDER];
  real vi_d [VI_ORDER];
  real vi_x [VI_ORDER];
  real vi_rest;         // the first state per volt of vctrl held
  real tuning_low;
  real tuning_high;
  real clamped_time;    // with the filtered vctrl held at an end of the tuning table

  // state
  real charge;          // on c1 and c2 together
  real split;           // vctrl - vc1
  real phase;           // vco cycles since its last rising edge
  real frequency;
  logic [3:0] q;
  real clk_rise_time;
  real fb_rise_time;
  real ref_rise_time;
  bit ref_pending;
  bit up;
  bit dn;
  real up_start;
  real dn_start;
  real up_from;
  real dn_from;
  real clear_time;
  real pump_current;

  // parameter file reader
  string words [4];

  function automatic bit is_space(byte c);
    return c == 32 || (c >= 9 && c <= 13);
  endfunction

  function automatic int split_line(string line);
    int i;
    int start;
    int count;
    i = 0;
    count = 0;
    while (i < line.len()) begin
      if (is_space(line[i])) begin
        i++;
      end else begin
        start = i;
        while (i < line.len() && !is_space(line[i])) i++;
        if (count < 4) words[count] = line.substr(start, i - 1);
        count++;
      end
    end
    return count;
  endfunction

  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // a copy first, because Icarus reads no method of an array element
  function automatic real number(string path, int line_number, int index);
    string text;
    text = words[index];
    if (!is_number(text))
      $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, text);
    return text.atoreal();
  endfunction

  task automatic read_params(string path);
    int fd;
    int line_number;
    int count;
    int code;
    int which;
    int rows;
    int base;
    string line;
    string key;
    bit [6:0] seen;
    bit [4:0] vi_seen;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    line_number = 0;
    seen = 0;
    vi_seen = 0;
    vi_b = '{1.0, 0.0, 0.0};
    vi_a = '{1.0, 0.0, 0.0, 0.0};
    late_cut = 0;
    late_span = 1e-12;
    table_n[TUNING] = 0;
    table_n[UP] = 0;
    table_n[DOWN] = 0;
    while (!$feof(fd)) begin
      code = $fgets(line, fd);
      if (code == 0) break;
      line_number++;
      count = split_line(line);
      if (count == 0) continue;
      key = words[0];
      if (key[0] == "#") continue;
      if (count != 2) $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, line_number, line);
      value = number(path, line_number, 1);
      which = -1;
      if (key == "vdd") begin vdd = value; seen[0] = 1; end
      else if (key == "ref_period") begin ref_period = value; seen[1] = 1; end
      else if (key == "divide") begin divide = int'(value); seen[2] = 1; end
      else if (key == "reset_pulse") begin reset_pulse = value; seen[3] = 1; end
      else if (key == "late_cut") late_cut = value;
      else if (key == "late_span") late_span = value;
      else if (key == "r") begin r = value; seen[4] = 1; end
      else if (key == "c1") begin c1 = value; seen[5] = 1; end
      else if (key == "c2") begin c2 = value; seen[6] = 1; end
      else if (key == "vi_b1") begin vi_b[1] = value; vi_seen[0] = 1; end
      else if (key == "vi_b2") begin vi_b[2] = value; vi_seen[1] = 1; end
      else if (key == "vi_a1") begin vi_a[1] = value; vi_seen[2] = 1; end
      else if (key == "vi_a2") begin vi_a[2] = value; vi_seen[3] = 1; end
      else if (key == "vi_a3") begin vi_a[3] = value; vi_seen[4] = 1; end
      else if (key == "tuning") which = TUNING;
      else if (key == "up") which = UP;
      else if (key == "down") which = DOWN;
      else $fatal(1, "%s:%0d: unknown name '%s'", path, line_number, key);
      if (which < 0) continue;

      // table rows
      rows = int'(value);
      if (rows < 2 || rows > TABLE_SIZE || real'(rows) != value)
        $fatal(1, "%s:%0d: table %s needs 2 to %0d rows, not %s", path, line_number, key, TABLE_SIZE, words[1]);
      if (table_n[which] != 0) $fatal(1, "%s:%0d: table %s given twice", path, line_number, key);
      base = which * TABLE_SIZE;
      for (int row = 0; row < rows; row++) begin
        code = $fgets(line, fd);
        if (code == 0) $fatal(1, "%s: table %s ends after %0d of %0d rows", path, key, row, rows);
        line_number++;
        if (split_line(line) != 2) $fatal(1, "%s:%0d: expected 'vctrl value' in table %s", path, line_number, key);
        table_v[base + row] = number(path, line_number, 0);
        table_y[base + row] = number(path, line_number, 1);
        if (row > 0 && table_v[base + row] <= table_v[base + row - 1])
          $fatal(1, "%s:%0d: table %s is not sorted by vctrl", path, line_number, key);
        if (table_y[base + row] < 0 || (which == TUNING && table_y[base + row] <= 0))
          $fatal(1, "%s:%0d: table %s holds a value out of range", path, line_number, key);
      end
      table_n[which] = rows;
    end
    $fclose(fd);

    if (seen != 7'h7f) $fatal(1, "%s: a scalar of vdd, ref_period, divide, reset_pulse, r, c1, c2 is missing", path);
    for (int index = 0; index < 3; index++)
      if (table_n[index] == 0) $fatal(1, "%s: table tuning, up or down is missing", path);
    if (ref_period <= 0 || reset_pulse < 0 || r <= 0 || c1 <= 0 || c2 < 0 || vdd <= 0 || late_span <= 0)
      $fatal(1, "%s: a scalar is out of range", path);
    if (divide != 8) $fatal(1, "%s: divide is %0d, but the johnson divider divides by 8", path, divide);
    filtered = vi_seen != 0;
    if (filtered && !vi_seen[2]) $fatal(1, "%s: a v-to-i filter needs vi_a1", path);
    tuning_low = table_v[0];
    tuning_high = table_v[table_n[TUNING] - 1];
    vctrl_low = table_v[0];
    vctrl_high = table_v[table_n[TUNING] - 1];
    for (int index = 1; index < 3; index++) begin
      if (table_v[index * TABLE_SIZE] > vctrl_low) vctrl_low = table_v[index * TABLE_SIZE];
      if (table_v[index * TABLE_SIZE + table_n[index] - 1] < vctrl_high)
        vctrl_high = table_v[index * TABLE_SIZE + table_n[index] - 1];
    end
  endtask

  // F = exp(A h) and G = (integral of exp(A t) over the step) B, by their series, for a vctrl held
  // over each step; the checks keep the scaled step small, so that thirty terms are exact
  task automatic vi_setup(string path);
    int n;
    real scale;
    real alpha [4];
    real beta [3];
    real m [VI_ORDER * VI_ORDER];
    real term [VI_ORDER * VI_ORDER];
    real next [VI_ORDER * VI_ORDER];
    real phi [VI_ORDER * VI_ORDER];
    real norm;
    real row;
    vi_rest = 0;
    if (!filtered) return;
    if (vi_a[1] <= 0 || vi_a[2] < 0 || vi_a[3] < 0 || (vi_a[3] > 0 && vi_a[1] * vi_a[2] <= vi_a[3]))
      $fatal(1, "%s: the v-to-i filter's denominator (a1 %g, a2 %g, a3 %g) is not stable", path,
             vi_a[1], vi_a[2], vi_a[3]);
    n = vi_a[3] > 0 ? 3 : (vi_a[2] > 0 ? 2 : 1);
    if ((vi_b[2] != 0 && n < 3) || (vi_b[1] != 0 && n < 2))
      $fatal(1, "%s: the v-to-i filter's numerator must be of lower order than its denominator", path);

    scale = vi_a[1];
    for (int k = 0; k < 4; k++) alpha[k] = vi_a[k] / scale ** k;
    for (int k = 0; k < 3; k++) beta[k] = vi_b[k] / scale ** k;
    for (int k = 0; k < VI_ORDER * VI_ORDER; k++) m[k] = 0;
    for (int k = 0; k < VI_ORDER; k++) begin
      vi_d[k] = k < n ? beta[k] / alpha[n] : 0.0;
      vi_x[k] = 0;
    end
    for (int i = 0; i < n - 1; i++) m[i * VI_ORDER + i + 1] = step / scale;
    for (int k = 0; k < n; k++) m[(n - 1) * VI_ORDER + k] = -alpha[k] / alpha[n] * step / scale;
    vi_rest = alpha[n];

    norm = 0;
    for (int i = 0; i < n; i++) begin
      row = 0;
      for (int k = 0; k < n; k++) row += m[i * VI_ORDER + k] < 0 ? -m[i * VI_ORDER + k] : m[i * VI_ORDER + k];
      if (row > norm) norm = row;
    end
    if (norm > 0.5) $fatal(1, "%s: the v-to-i filter is too fast for the %g ps step", path, STEP_PS);

    for (int k = 0; k < VI_ORDER * VI_ORDER; k++) begin
      term[k] = (k % (VI_ORDER + 1)) == 0 ? 1.0 : 0.0;
      vi_f[k] = term[k];
      phi[k] = term[k];
    end
    for (int power = 1; power <= 30; power++) begin
      for (int i = 0; i < VI_ORDER; i++)
        for (int k = 0; k < VI_ORDER; k++) begin
          next[i * VI_ORDER + k] = 0;
          for (int j = 0; j < VI_ORDER; j++) next[i * VI_ORDER + k] += term[i * VI_ORDER + j] * m[j * VI_ORDER + k];
          next[i * VI_ORDER + k] /= power;
        end
      for (int k = 0; k < VI_ORDER * VI_ORDER; k++) begin
        term[k] = next[k];
        vi_f[k] += term[k];
        phi[k] += term[k] / (power + 1);
      end
    end
    for (int i = 0; i < VI_ORDER; i++) vi_g[i] = phi[i * VI_ORDER + n - 1] * step / scale;
  endtask

  function automatic void vi_hold(real value);
    for (int k = 0; k < VI_ORDER; k++) vi_x[k] = 0;
    vi_x[0] = value * vi_rest;
    vtune = value;
  endfunction

  function automatic void vi_update(real held);
    real x [VI_ORDER];
    real y;
    for (int i = 0; i < VI_ORDER; i++) begin
      x[i] = vi_g[i] * held;
      for (int k = 0; k < VI_ORDER; k++) x[i] += vi_f[i * VI_ORDER + k] * vi_x[k];
    end
    y = 0;
    for (int i = 0; i < VI_ORDER; i++) begin
      vi_x[i] = x[i];
      y += vi_d[i] * x[i];
    end
    vtune = y;
  endfunction

  // linear interpolation, starting from the last segment used
  function automatic real interpolate(int which, real x);
    int base;
    int i;
    base = which * TABLE_SIZE;
    i = hint[which];
    while (i > 0 && x < table_v[base + i]) i--;
    while (i < table_n[which] - 2 && x > table_v[base + i + 1]) i++;
    hint[which] = i;
    return table_y[base + i] + (x - table_v[base + i]) * (table_y[base + i + 1] - table_y[base + i])
           / (table_v[base + i + 1] - table_v[base + i]);
  endfunction

  function automatic real overlap(real from, real to, real start, real stop);
    real low;
    real high;
    low = from > start ? from : start;
    high = to < stop ? to : stop;
    return high > low ? high - low : 0.0;
  endfunction

  function automatic void discharge();
    charge = 0;
    split = 0;
    vctrl = 0;
    vc1 = 0;
    vi_hold(0.0);
    phase = 0.5;
    q = 4'b0000;
    up = 0;
    dn = 0;
    ref_pending = 0;
    clk_out = 0;
  endfunction

  initial begin
    string path;
    real tau;
    real initial_vctrl;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=FILE");
    read_params(path);

    // exact update of the split across r for a current held over one step
    step = STEP_PS * 1e-12;
    c_total = c1 + c2;
    tau = r * c1 * c2 / c_total;
    split_decay = tau > 0 ? $exp(-step / tau) : 0.0;
    split_gain = r * c1 / c_total * (1 - split_decay);
    vi_setup(path);
    clamped_time = 0;

    hint[TUNING] = 0;
    hint[UP] = 0;
    hint[DOWN] = 0;
    discharge();
    clk_rise_time = 0;
    fb_rise_time = 0;
    pump_current = 0;

    // vctrl and c1 preset, as an .ic
    if ($value$plusargs("vctrl_initial=%f", initial_vctrl)) begin
      vctrl = initial_vctrl;
      vc1 = initial_vctrl;
      charge = c_total * initial_vctrl;
      vi_hold(initial_vctrl);
    end
    frequency = 0;
    loaded = 1;
  end

  // $realtime is read into a variable first, because Verilator rounds it to whole ps inside an expression
  always @(posedge ref_clk) begin
    ref_rise_time = $realtime;
    ref_rise_time *= 1e-12;
    ref_pending = 1;
  end

  assign early = q[0];
  assign fb = q[1];
  assign late = q[2];

  initial begin
    real now;
    real start;
    real on_up;
    real on_dn;
    real current;
    real edge_time;
    real separation;
    real previous;
    logic was_fb;
    wait (loaded);
    forever begin
      #(STEP_PS);
      now = $realtime;
      now *= 1e-12;
      start = now - step;
      if (enable !== 1'b1) begin
        discharge();
        continue;
      end

      if (vctrl < vctrl_low || vctrl > vctrl_high)
        $fatal(1, "vctrl = %.4f V at %.1f ps lies outside the parameter tables", vctrl, $realtime);

      // vco and divider
      // a filtered vctrl beyond the tuning table is held at its end, because the small-signal
      // filter can undershoot there (below 0 V after enable) where the VCO sits on its floor
      if (vtune < tuning_low || vtune > tuning_high) begin
        vtune = vtune < tuning_low ? tuning_low : tuning_high;
        clamped_time += step;
      end
      frequency = interpolate(TUNING, vtune);
      phase += frequency * step;
      if (phase >= 1.0) begin
        phase -= 1.0;
        edge_time = now - phase / frequency;
        clk_rise_time = edge_time;
        clk_out = 1;
        was_fb = q[1];
        q = {q[2:0], ~q[3] & (q[1] | ~q[2])};
        if (q[1] && !was_fb) begin
          fb_rise_time = edge_time;
          if (!dn) begin
            dn = 1;
            dn_start = edge_time;
          end
        end
      end else if (phase >= 0.5) begin
        clk_out = 0;
      end

      // pfd
      if (ref_pending) begin
        ref_pending = 0;
        if (!up) begin
          up = 1;
          up_start = ref_rise_time;
        end
      end
      // the later input's pulse is a runt: it delivers late_cut less on-time than the reset pulse
      // once the inputs are late_span apart, as the transistor pfd and pump do
      clear_time = now + step;
      up_from = up_start;
      dn_from = dn_start;
      if (up && dn) begin
        clear_time = (up_start > dn_start ? up_start : dn_start) + reset_pulse;
        separation = up_start - dn_start;
        if (separation > 0) up_from += late_cut * (separation < late_span ? separation / late_span : 1.0);
        if (separation < 0) dn_from += late_cut * (-separation < late_span ? -separation / late_span : 1.0);
      end

      // pump
      on_up = up ? overlap(start, now, up_from, clear_time) : 0.0;
      on_dn = dn ? overlap(start, now, dn_from, clear_time) : 0.0;
      current = 0;
      if (on_up > 0) current += on_up * interpolate(UP, vctrl);
      if (on_dn > 0) current -= on_dn * interpolate(DOWN, vctrl);
      current /= step;
      pump_current = current;
      if (clear_time <= now) begin
        up = 0;
        dn = 0;
      end

      // filter
      previous = vctrl;
      charge += current * step;
      split = split * split_decay + current * split_gain;
      vctrl = (charge + c1 * split) / c_total;
      vc1 = vctrl - split;

      // v-to-i filter, vctrl taken as the mean over the step
      if (filtered) vi_update((previous + vctrl) / 2);
      else vtune = vctrl;
    end
  end

endmodule
