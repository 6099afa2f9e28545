`timescale 1ps/1fs

// Loop model closed around the logic, or driven directly for a step from lock (+scenario=step).
module capvane_tb;

  // stimulus settings
  string scenario = "run";
  string log_name = "cycles.txt";
  real   period_ps = 250.0;
  real   step_ps = 1.0;
  real   vctrl_start = 0.3;
  int    step_band = 0;
  int    step_icode = 12;
  int    hold_cycles = 0;
  int    settle_cycles = 16;
  int    after_cycles = 40;
  real   standby_ns = 1000.0;
  real   timeout_ns = 20000.0;

  logic clk_in = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] reg_addr = 2'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;

  // controls from the logic, or from this bench in the step scenario
  logic [1:0] logic_band, band;
  logic logic_line_en, logic_pfd_en, logic_fu_en, logic_preset_en, logic_bypass;
  logic line_en, pfd_en, fu_en, preset_en, bypass;
  logic [1:0] logic_preset_sel, preset_sel;
  logic [5:0] logic_icode, icode;

  logic direct = 1'b0;
  logic [1:0] direct_band = 2'd0;
  logic direct_line_en = 1'b0;
  logic direct_pfd_en = 1'b0;

  logic clk_div, early_late, fl_active, vc_low, vc_high, clk_out;
  real vctrl, delay_ps, error_ps;

  assign band = direct ? direct_band : logic_band;
  assign line_en = direct ? direct_line_en : logic_line_en;
  assign pfd_en = direct ? direct_pfd_en : logic_pfd_en;
  assign fu_en = direct ? 1'b0 : logic_fu_en;
  assign preset_en = direct ? 1'b0 : logic_preset_en;
  assign preset_sel = direct ? 2'd1 : logic_preset_sel;
  assign icode = direct ? step_icode[5:0] : logic_icode;
  assign bypass = direct ? 1'b0 : logic_bypass;

  capvane_logic logic_top (
    .clk(clk_div), .rst_n, .early_late, .fl_active, .vc_low, .vc_high,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band(logic_band), .line_en(logic_line_en), .pfd_en(logic_pfd_en), .fu_en(logic_fu_en),
    .preset_en(logic_preset_en), .preset_sel(logic_preset_sel), .icode(logic_icode), .bypass(logic_bypass)
  );

  capvane_model model (
    .clk_in, .band, .line_en, .pfd_en, .fu_en, .preset_en, .preset_sel, .icode, .bypass,
    .clk_div, .early_late, .fl_active, .vc_low, .vc_high, .clk_out, .vctrl, .delay_ps, .error_ps
  );

  // input clock, its period can change between edges
  initial begin
    #(period_ps / 2.0 * 1ps);
    forever begin
      clk_in = 1'b1;
      #(period_ps / 2.0 * 1ps);
      clk_in = 1'b0;
      #(period_ps / 2.0 * 1ps);
    end
  end

  // status
  logic lock, search_fail;
  assign lock = reg_addr == 2'd3 && reg_rdata[0];
  assign search_fail = reg_addr == 2'd3 && reg_rdata[2];

  // One line a cycle for the bench's analysis, written in the low phase so that the model has finished
  // with the edge before it: the edge's input period, its line delay, whether it was launched.
  int log_file;
  longint cycle = 0;
  int event_code = 0;

  always @(negedge clk_in) begin
    cycle++;
    $fdisplay(log_file, "%0d %.4f %.4f %.4f %0d %.5f %0d %0d %0d %0d %0d", cycle, $realtime, model.period_ps,
              model.line_delay_last, model.launched_last, vctrl, line_en, pfd_en, lock, search_fail, event_code);
    event_code = 0;
  end

  // assertions
  int failures = 0;

  always @(posedge clk_in) begin
    if (vctrl < 0.0 || vctrl > 1.0) begin
      failures++;
      $error("vctrl at %.3f V", vctrl);
    end
    if (!direct && lock && search_fail) begin
      failures++;
      $error("lock and search_fail both set");
    end
  end

  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk_div);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_div);
    reg_we = 1'b0;
    reg_addr = 2'd3;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_in);
  endtask

  task automatic finish;
    $display("assertion_failures = %0d", failures);
    $fclose(log_file);
    $finish;
  endtask

  real released, limit;

  initial begin
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("log=%s", log_name));
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("vctrl_start=%f", vctrl_start));
    void'($value$plusargs("band=%d", step_band));
    void'($value$plusargs("icode=%d", step_icode));
    void'($value$plusargs("hold=%d", hold_cycles));
    void'($value$plusargs("settle=%d", settle_cycles));
    void'($value$plusargs("after=%d", after_cycles));
    void'($value$plusargs("standby_ns=%f", standby_ns));
    void'($value$plusargs("timeout_ns=%f", timeout_ns));
    log_file = $fopen(log_name, "w");
    if (log_file == 0) $fatal(1, "cannot write %s", log_name);

    if (scenario == "step") begin
      // Start in lock from a preset band and vctrl, as the transistor bench does: the line first, the PFD
      // after hold cycles, then the step after settle cycles more.
      direct = 1'b1;
      direct_band = step_band[1:0];
      #1;
      model.vctrl = vctrl_start;
      model.vline = vctrl_start;
      wait_cycles(6);
      @(negedge clk_in);
      direct_line_en = 1'b1;
      wait_cycles(hold_cycles);
      @(negedge clk_in);
      direct_pfd_en = 1'b1;

      // A change in the low phase takes effect cleanly from the next rising edge.
      wait_cycles(settle_cycles);
      @(negedge clk_in);
      event_code = 1;
      period_ps = period_ps + step_ps;
      wait_cycles(after_cycles);
      finish();
    end

    // cold start from reset
    wait_cycles(20);
    @(negedge clk_div);
    rst_n = 1'b1;
    released = $realtime;
    event_code = 2;
    limit = released + timeout_ns * 1000.0;
    while (!lock && !search_fail && $realtime < limit) @(posedge clk_in);
    if (lock) begin
      event_code = 3;
      $display("cold_start_ns = %.2f", ($realtime - released) / 1000.0);
    end else if (search_fail) begin
      event_code = 4;
      $display("search_fail_ns = %.2f", ($realtime - released) / 1000.0);
    end else begin
      $display("* neither lock nor search_fail within %.0f ns", timeout_ns);
    end

    if (scenario == "below") begin
      // Stay on for as long again, so that a lock claimed late is caught.
      limit = $realtime + timeout_ns * 1000.0 / 4.0;
      while ($realtime < limit) begin
        @(posedge clk_in);
        if (lock) begin
          failures++;
          $error("lock claimed below range");
        end
      end
      $display("search_fail_end = %0d", search_fail);
      finish();
    end
    if (!lock) finish();

    // small period step in lock for the bandwidth
    wait_cycles(200);
    @(negedge clk_in);
    event_code = 5;
    period_ps = period_ps + step_ps;
    wait_cycles(200);

    // standby and relock
    write_register(2'd0, 8'd2);
    event_code = 6;
    #(standby_ns * 1ns);
    write_register(2'd0, 8'd0);
    event_code = 7;
    wait_cycles(400);
    finish();
  end

endmodule
