`timescale 1ps/1fs

// Real-number model of the Capvane macro, evaluated once per rising edge of clk_in.
// An open gate launches the edge into the line, whose delay follows vctrl through the regulator's pole. The
// PFD pairs reference edge n+1 with tap 8 of edge n and the pump moves vctrl by the net charge of that pair,
// overlap included. Every block's figures are read at time 0 from the file named by +params=FILE.
module capvane_model (
  input  logic       clk_in,
  input  logic [1:0] band,
  input  logic       line_en,
  input  logic       pfd_en,
  input  logic       fu_en,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  input  logic [5:0] icode,
  input  logic       bypass,
  output logic       clk_div,
  output logic       early_late,
  output logic       fl_active,
  output logic       vc_low,
  output logic       vc_high,
  output logic       clk_out,
  output real        vctrl,
  output real        delay_ps,
  output real        error_ps
);

  localparam int MAX_POINTS = 16;

  // parameter file
  string param_names[$];
  real param_values[$];

  function automatic real param(input string key);
    foreach (param_names[index])
      if (param_names[index] == key) return param_values[index];
    $fatal(1, "capvane_model: parameter %s is missing from the parameter file", key);
    return 0.0;
  endfunction

  // block figures
  real vdd_v;
  int  filter_points;
  real filter_vctrl[MAX_POINTS];
  real filter_ff[MAX_POINTS];
  int  line_points[4];
  real line_vctrl[4][MAX_POINTS];
  real line_delay[4][MAX_POINTS];
  int  pump_points;
  real pump_vctrl[MAX_POINTS];
  real pump_up_ua[4][MAX_POINTS];
  real pump_dn_ua[4][MAX_POINTS];
  int  leak_points;
  real leak_vctrl[MAX_POINTS];
  real leak_na[MAX_POINTS];
  int  regulator_points;
  real regulator_vctrl[MAX_POINTS];
  localparam int POLE = 0, GAIN = 1, FALL = 2, DROP = 3;
  real regulator[4][MAX_POINTS];
  real overlap_ps;
  int  pfd_points;
  real pfd_error_ps[MAX_POINTS];
  real pfd_gain[MAX_POINTS];
  real earlylate_offset_ps;
  real falselock_threshold;
  real window_low_v, window_high_v;
  real preset_level[4];
  real preset_tau_ps;
  real insertion_ps, output_ps;
  real charge_delay_ps;
  real lead_share;
  real regulator_lag_ps;

  initial begin
    string file, text, name;
    real value;
    int fd, count;

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "capvane_model: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "capvane_model: cannot open %s", file);
    while ($fgets(text, fd) != 0) begin
      if (text.len() == 0 || text[0] == "#") continue;
      count = $sscanf(text, "%s %f", name, value);
      if (count == 2) begin
        param_names.push_back(name);
        param_values.push_back(value);
      end else if (count > 0) begin
        $fatal(1, "capvane_model: %s: unreadable line '%s'", file, text);
      end
    end
    $fclose(fd);

    vdd_v = param("vdd_v");

    filter_points = int'(param("filter_points"));
    if (filter_points < 1 || filter_points > MAX_POINTS)
      $fatal(1, "capvane_model: %0d filter points", filter_points);
    for (int k = 0; k < filter_points; k++) begin
      filter_vctrl[k] = param($sformatf("filter_vctrl_v_%0d", k));
      filter_ff[k] = param($sformatf("filter_ff_%0d", k));
    end

    for (int b = 0; b < 4; b++) begin
      line_points[b] = int'(param($sformatf("line_points_b%0d", b)));
      if (line_points[b] < 2 || line_points[b] > MAX_POINTS)
        $fatal(1, "capvane_model: band %0d has %0d line points", b, line_points[b]);
      for (int k = 0; k < line_points[b]; k++) begin
        line_vctrl[b][k] = param($sformatf("line_vctrl_v_b%0d_%0d", b, k));
        line_delay[b][k] = param($sformatf("line_delay_ps_b%0d_%0d", b, k));
      end
    end

    pump_points = int'(param("pump_points"));
    if (pump_points < 1 || pump_points > MAX_POINTS)
      $fatal(1, "capvane_model: %0d pump points", pump_points);
    for (int k = 0; k < pump_points; k++) begin
      pump_vctrl[k] = param($sformatf("pump_vctrl_v_%0d", k));
      for (int b = 0; b < 4; b++) begin
        pump_up_ua[b][k] = param($sformatf("pump_up_ua_b%0d_%0d", b, k));
        pump_dn_ua[b][k] = param($sformatf("pump_dn_ua_b%0d_%0d", b, k));
      end
    end

    leak_points = int'(param("leak_points"));
    if (leak_points < 1 || leak_points > MAX_POINTS)
      $fatal(1, "capvane_model: %0d leakage points", leak_points);
    for (int k = 0; k < leak_points; k++) begin
      leak_vctrl[k] = param($sformatf("leak_vctrl_v_%0d", k));
      leak_na[k] = param($sformatf("leak_na_%0d", k));
    end

    regulator_points = int'(param("regulator_points"));
    if (regulator_points < 1 || regulator_points > MAX_POINTS)
      $fatal(1, "capvane_model: %0d regulator points", regulator_points);
    for (int k = 0; k < regulator_points; k++) begin
      regulator_vctrl[k] = param($sformatf("regulator_vctrl_v_%0d", k));
      regulator[POLE][k] = param($sformatf("regulator_pole_mhz_%0d", k));
      regulator[GAIN][k] = param($sformatf("regulator_gain_%0d", k));
      regulator[FALL][k] = param($sformatf("regulator_fall_mv_per_ns_%0d", k));
      regulator[DROP][k] = param($sformatf("regulator_drop_mv_%0d", k));
    end
    pfd_points = int'(param("pfd_points"));
    if (pfd_points < 1 || pfd_points > MAX_POINTS)
      $fatal(1, "capvane_model: %0d PFD points", pfd_points);
    for (int k = 0; k < pfd_points; k++) begin
      pfd_error_ps[k] = param($sformatf("pfd_error_ps_%0d", k));
      pfd_gain[k] = param($sformatf("pfd_gain_%0d", k));
    end
    overlap_ps = param("pfd_overlap_ps");
    earlylate_offset_ps = param("earlylate_offset_ps");
    falselock_threshold = param("falselock_threshold_periods");
    window_low_v = param("window_low_v");
    window_high_v = param("window_high_v");
    preset_level[0] = param("preset_low_v");
    preset_level[1] = param("preset_mid_v");
    preset_level[2] = param("preset_high_v");
    preset_level[3] = preset_level[2];
    preset_tau_ps = param("preset_tau_ns") * 1.0e3;
    insertion_ps = param("insertion_ps");
    output_ps = param("output_ps");
    charge_delay_ps = param("charge_delay_ps");
    lead_share = param("lead_share");
    regulator_lag_ps = param("regulator_lag_ps");
  end

  function automatic real between(input real x, input real x0, input real y0, input real x1, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // line: delay against vctrl in a band
  // Beyond the fitted points the end slope is carried on for 50 mV, so the loop keeps its sign of
  // correction just outside the window, and the delay is flat after that.
  function automatic real line_delay_ps(input int b, input real v);
    int n;
    real x;
    n = line_points[b];
    x = v;
    if (x < line_vctrl[b][0] - 0.05) x = line_vctrl[b][0] - 0.05;
    if (x > line_vctrl[b][n - 1] + 0.05) x = line_vctrl[b][n - 1] + 0.05;
    for (int k = 1; k < n - 1; k++)
      if (x <= line_vctrl[b][k])
        return between(x, line_vctrl[b][k - 1], line_delay[b][k - 1], line_vctrl[b][k], line_delay[b][k]);
    return between(x, line_vctrl[b][n - 2], line_delay[b][n - 2], line_vctrl[b][n - 1], line_delay[b][n - 1]);
  endfunction

  // pump and filter, held flat beyond the fitted points
  function automatic real pump_a(input logic down, input int b, input real v);
    real x0, x1, y0, y1;
    if (pump_points == 1 || v <= pump_vctrl[0]) return 1.0e-6 * (down ? pump_dn_ua[b][0] : pump_up_ua[b][0]);
    for (int k = 1; k < pump_points; k++)
      if (v <= pump_vctrl[k]) begin
        y0 = down ? pump_dn_ua[b][k - 1] : pump_up_ua[b][k - 1];
        y1 = down ? pump_dn_ua[b][k] : pump_up_ua[b][k];
        return 1.0e-6 * between(v, pump_vctrl[k - 1], y0, pump_vctrl[k], y1);
      end
    return 1.0e-6 * (down ? pump_dn_ua[b][pump_points - 1] : pump_up_ua[b][pump_points - 1]);
  endfunction

  function automatic real pump_up_a(input int b, input real v);
    return pump_a(1'b0, b, v);
  endfunction

  function automatic real pump_dn_a(input int b, input real v);
    return pump_a(1'b1, b, v);
  endfunction

  function automatic real leak_a(input real v);
    if (leak_points == 1 || v <= leak_vctrl[0]) return 1.0e-9 * leak_na[0];
    for (int k = 1; k < leak_points; k++)
      if (v <= leak_vctrl[k]) return 1.0e-9 * between(v, leak_vctrl[k - 1], leak_na[k - 1], leak_vctrl[k], leak_na[k]);
    return 1.0e-9 * leak_na[leak_points - 1];
  endfunction

  // PFD and pump charge per ps of error over the pump current, against the error's size, held flat beyond
  // the fitted points
  function automatic real pfd_gain_at(input real error);
    real size;
    size = error < 0.0 ? -error : error;
    if (pfd_points == 1 || size <= pfd_error_ps[0]) return pfd_gain[0];
    for (int k = 1; k < pfd_points; k++)
      if (size <= pfd_error_ps[k]) return between(size, pfd_error_ps[k - 1], pfd_gain[k - 1], pfd_error_ps[k], pfd_gain[k]);
    return pfd_gain[pfd_points - 1];
  endfunction

  // regulator: its vctrl-to-vreg pole, and how fast vreg can fall
  function automatic real regulator_at(input int which, input real v);
    int n;
    n = regulator_points;
    if (n == 1 || v <= regulator_vctrl[0]) return regulator[which][0];
    for (int k = 1; k < n; k++)
      if (v <= regulator_vctrl[k])
        return between(v, regulator_vctrl[k - 1], regulator[which][k - 1], regulator_vctrl[k], regulator[which][k]);
    return regulator[which][n - 1];
  endfunction

  function automatic real regulator_tau_ps(input real v);
    return 1.0e6 / (2.0 * 3.14159265358979 * regulator_at(POLE, v));
  endfunction

  // The pass device only sources current, so vreg falls no faster than the line's current discharges the
  // regulator's output capacitor. The limit is kept in vctrl's terms, as volts per ps.
  function automatic real regulator_fall_v_per_ps(input real v);
    return regulator_at(FALL, v) * 1.0e-6 / regulator_at(GAIN, v);
  endfunction

  // Cout sits behind its series resistor, so vreg first drops by the line's current times that resistor.
  function automatic real regulator_drop_v(input real v);
    return regulator_at(DROP, v) * 1.0e-3 / regulator_at(GAIN, v);
  endfunction

  // filter, measured across the window and held flat beyond the fitted points
  function automatic real filter_f(input real v);
    if (filter_points == 1 || v <= filter_vctrl[0]) return 1.0e-15 * filter_ff[0];
    for (int k = 1; k < filter_points; k++)
      if (v <= filter_vctrl[k]) return 1.0e-15 * between(v, filter_vctrl[k - 1], filter_ff[k - 1], filter_vctrl[k], filter_ff[k]);
    return 1.0e-15 * filter_ff[filter_points - 1];
  endfunction

  // charge in coulombs over the filter at v, with times in ps
  function automatic real volts(input real charge_a_ps, input real v);
    return charge_a_ps * 1.0e-12 / filter_f(v);
  endfunction

  // state
  real last_edge_ps = -1.0;
  real period_ps = 0.0;
  real vline = 0.0;
  real line_delay_last = 0.0;
  real lead_last = 0.0;
  logic launched_last = 1'b0;
  logic gate_open = 1'b0;
  logic reference_armed = 1'b0;
  logic dn_stuck = 1'b0;
  logic clk_phase = 1'b0;
  int   divide_count = 0;

  initial begin
    vctrl = 0.0;
    delay_ps = 0.0;
    error_ps = 0.0;
    clk_div = 1'b0;
    early_late = 1'b0;
    fl_active = 1'b0;
  end

  assign vc_low = vctrl < window_low_v;
  assign vc_high = vctrl > window_high_v;
  assign clk_out = bypass ? clk_in : clk_phase;

  // gate retimed to the input's low phase
  always @(negedge clk_in) gate_open <= line_en;

  // divider
  always @(posedge clk_in) begin
    divide_count = (divide_count + 1) % 4;
    if (divide_count == 0) clk_div <= ~clk_div;
  end

  // one sample per input edge
  always @(posedge clk_in) begin
    real now, error, t_up, t_dn, v, i_up, i_dn, decay, lead, line, veff, sample, tap0, tap8, position, tau, fall, late;
    real drop, lowest;
    int b;

    now = $realtime;
    b = int'(band);
    if (last_edge_ps >= 0.0) period_ps = now - last_edge_ps;
    last_edge_ps = now;

    if (period_ps > 0.0) begin
      // regulator over the cycle just ended
      v = vctrl + (vline - vctrl) * $exp(-period_ps / regulator_tau_ps(vctrl));
      fall = regulator_drop_v(vline) + regulator_fall_v_per_ps(vline) * period_ps;
      vline = v < vline - fall ? vline - fall : v;

      // filter over the cycle: leakage, a held pump, preset
      v = vctrl;
      v = v + volts(leak_a(v) * period_ps, v);
      if (!pfd_en) dn_stuck = 1'b0;
      if (dn_stuck) v = v - volts(pump_dn_a(b, v) * period_ps, v);
      if (pfd_en && fu_en && fl_active) v = v + volts(pump_up_a(b, v) * period_ps, v);
      if (preset_en) v = preset_level[preset_sel] + (v - preset_level[preset_sel]) * $exp(-period_ps / preset_tau_ps);

      // PFD pair: tap 0 of this edge against tap 8 of the last one
      if (!pfd_en) reference_armed = 1'b0;
      if (reference_armed && launched_last && gate_open && !(fu_en && fl_active)) begin
        // The first and leading stages run on vreg too, so tap 0 of this edge moves with the line.
        lead = line_delay_ps(b, vline) * lead_share;
        error = lead_last + line_delay_last - period_ps - lead;
        if (error > period_ps) error = period_ps;
        if (error < -period_ps) error = -period_ps;
        t_up = overlap_ps + pfd_gain_at(error) * (error > 0.0 ? error : 0.0);
        t_dn = overlap_ps + pfd_gain_at(error) * (error < 0.0 ? -error : 0.0);
        i_up = pump_up_a(b, v);
        i_dn = pump_dn_a(b, v);
        v = v + volts(i_up * t_up - i_dn * t_dn, v);
      end

      // A tap 8 edge that finds the gate shut has no reference to end it, so an enabled PFD holds DN
      // until pfd_en falls. The logic must drop pfd_en before it shuts the gate to avoid this.
      if (pfd_en && reference_armed && launched_last && !gate_open) dn_stuck = 1'b1;

      if (v < 0.0) v = 0.0;
      if (v > vdd_v) v = vdd_v;
      vctrl = v;
    end

    if (gate_open) begin
      // The edge sees the regulator's output averaged over its own transit. This cycle's pump charge lands
      // charge_delay_ps after tap 0, and vreg starts to follow it regulator_lag_ps later through the pole, so
      // the edge gets only part of it.
      line = line_delay_ps(b, vline);
      tau = regulator_tau_ps(vctrl);
      fall = regulator_fall_v_per_ps(vline);
      drop = regulator_drop_v(vline);
      for (int pass = 0; pass < 2; pass++) begin
        late = line - charge_delay_ps - regulator_lag_ps;
        if (late < 0.0) late = 0.0;
        decay = 1.0 - (late - tau * (1.0 - $exp(-late / tau))) / line;
        veff = vctrl + (vline - vctrl) * decay;
        lowest = vline - (drop * late + fall * late * late / 2.0) / line;
        if (veff < lowest) veff = lowest;
        line = line_delay_ps(b, veff);
      end
      lead = line_delay_ps(b, vline) * lead_share;
      tap0 = insertion_ps + lead;
      tap8 = tap0 + line;

      // early/late flop: restored tap 8 is high at tap 0 when it rose less than half a period before
      if (launched_last && period_ps > 0.0) begin
        sample = (lead_last + line_delay_last - period_ps - lead) - earlylate_offset_ps;
        sample = -sample - period_ps * $floor(-sample / period_ps);
        early_late <= #(tap0 * 1ps) (sample < period_ps / 2.0);
        fl_active <= #((tap0 + line / 8.0) * 1ps) (line_delay_last > falselock_threshold * period_ps);
      end

      delay_ps <= #(tap8 * 1ps) line;
      if (period_ps > 0.0) error_ps <= #(tap8 * 1ps) line - period_ps;

      // interpolated phase
      position = (icode[5:3] * 8.0 + icode[2:0]) / 64.0;
      if (period_ps > 0.0) begin
        clk_phase <= #((tap0 + position * line + output_ps) * 1ps) 1'b1;
        clk_phase <= #((tap0 + position * line + output_ps + period_ps / 2.0) * 1ps) 1'b0;
      end

      reference_armed = pfd_en;
      launched_last = 1'b1;
      line_delay_last = line;
      lead_last = lead;
    end else begin
      reference_armed = 1'b0;
      launched_last = 1'b0;
    end
  end

endmodule
