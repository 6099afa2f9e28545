`timescale 1ps/1fs

// Closed-loop testbench of capvane_logic around the loop model, one case a run (+case=NAME, +list)
module capvane_tb;

    // Input clock

    real period_ps = 250.0;
    logic clk_in = 1'b0;

    always begin
        #(period_ps / 2.0) clk_in = 1'b1;
        #(period_ps / 2.0) clk_in = 1'b0;
    end

    // Model and logic

    logic clk_div;
    logic early_late;
    logic fl_active;
    logic vc_low;
    logic vc_high;
    logic clk_out;
    wire real vctrl;
    wire real delay_ps;
    wire real error_ps;

    logic rst_n = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [1:0] band;
    logic line_en;
    logic pfd_en;
    logic fu_en;
    logic preset_en;
    logic [1:0] preset_sel;
    logic [5:0] icode;
    logic bypass;

    // A case can pin a flag on its way to the logic to exercise the lock detector.
    logic pin_early = 1'b0;
    logic pinned_early = 1'b0;
    logic force_slow = 1'b0;
    logic force_high = 1'b0;
    logic early_seen;
    logic slow_seen;
    logic high_seen;

    assign early_seen = pin_early ? pinned_early : early_late;
    assign slow_seen = fl_active | force_slow;
    assign high_seen = vc_high | force_high;

    capvane_model model (
        .clk_in, .band, .line_en, .pfd_en, .fu_en, .preset_en, .preset_sel, .icode, .bypass,
        .clk_div, .early_late, .fl_active, .vc_low, .vc_high, .clk_out, .vctrl, .delay_ps, .error_ps
    );

    capvane_logic dut (
        .clk(clk_div), .rst_n, .early_late(early_seen), .fl_active(slow_seen), .vc_low, .vc_high(high_seen),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .line_en, .pfd_en, .fu_en, .preset_en, .preset_sel, .icode, .bypass
    );

    localparam logic [1:0] ADDR_MODE = 2'd0;
    localparam logic [1:0] ADDR_BAND = 2'd1;
    localparam logic [1:0] ADDR_ICODE = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    localparam int STATE_SEARCH = 1;
    localparam int STATE_CHECK = 2;
    localparam int STATE_FORCE = 4;
    localparam int STATE_TRACK = 5;
    localparam int STATE_HOLD = 6;
    localparam int STATE_FAIL = 7;

    // Parameter file, read as the model reads it

    string param_names[$];
    real param_values[$];
    int line_points[4];
    real line_vctrl[4][8];
    real line_delay[4][8];
    real window_low_v;
    real window_high_v;
    real check_low_v;
    real check_high_v;
    real falselock_periods;
    real fast_end[4];
    real slow_end[4];
    bit fast_open[4];
    bit slow_open[4];
    real fast_fitted[4];
    real slow_fitted[4];

    function automatic real param(input string key);
        foreach (param_names[index])
            if (param_names[index] == key) return param_values[index];
        $fatal(1, "capvane_tb: parameter %s is missing", key);
        return 0.0;
    endfunction

    // delay of a band at a filter voltage inside its fitted points
    // The model carries each band's end slope on for 50 mV beyond its fitted points and is flat after
    // that, so the expected band ends follow the same rule.
    function automatic real delay_at(input int which, input real volts);
        int last;
        real x;
        real v0;
        real v1;
        real d0;
        real d1;
        last = line_points[which] - 1;
        x = volts;
        if (x < line_vctrl[which][0] - 0.05) x = line_vctrl[which][0] - 0.05;
        if (x > line_vctrl[which][last] + 0.05) x = line_vctrl[which][last] + 0.05;
        for (int k = 1; k < last; k++)
            if (x <= line_vctrl[which][k]) begin
                v0 = line_vctrl[which][k - 1];
                v1 = line_vctrl[which][k];
                d0 = line_delay[which][k - 1];
                d1 = line_delay[which][k];
                return d0 + (d1 - d0) * (x - v0) / (v1 - v0);
            end
        v0 = line_vctrl[which][last - 1];
        v1 = line_vctrl[which][last];
        d0 = line_delay[which][last - 1];
        d1 = line_delay[which][last];
        return d0 + (d1 - d0) * (x - v0) / (v1 - v0);
    endfunction

    task automatic read_params();
        string file;
        string text;
        string name;
        real value;
        int fd;
        int count;

        if (!$value$plusargs("params=%s", file)) $fatal(1, "capvane_tb: no +params=FILE given");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "capvane_tb: cannot open %s", file);
        $display("parameters %s", file);
        while ($fgets(text, fd)) begin
            if (text.len() == 0 || text[0] == "#") continue;
            count = $sscanf(text, "%s %f", name, value);
            if (count == 2) begin
                param_names.push_back(name);
                param_values.push_back(value);
            end
        end
        $fclose(fd);

        for (int b = 0; b < 4; b++) begin
            line_points[b] = int'(param($sformatf("line_points_b%0d", b)));
            if (line_points[b] < 2 || line_points[b] > 8) $fatal(1, "capvane_tb: band %0d has %0d points", b, line_points[b]);
            for (int k = 0; k < line_points[b]; k++) begin
                line_vctrl[b][k] = param($sformatf("line_vctrl_v_b%0d_%0d", b, k));
                line_delay[b][k] = param($sformatf("line_delay_ps_b%0d_%0d", b, k));
            end
        end
        window_low_v = param("window_low_v");
        window_high_v = param("window_high_v");
        check_low_v = param("preset_low_v");
        check_high_v = param("preset_high_v");
        falselock_periods = param("falselock_threshold_periods");

        // A band covers the periods between its delays at the two check levels. Where a check level lies
        // beyond the band's fitted points (a point that lost edges in the fit), the model's delay there is
        // extrapolated, and only the delay at the last fitted point is known.
        for (int b = 0; b < 4; b++) begin
            fast_end[b] = delay_at(b, check_high_v);
            slow_end[b] = delay_at(b, check_low_v);
            fast_open[b] = check_high_v > line_vctrl[b][line_points[b] - 1] + 0.001;
            slow_open[b] = check_low_v < line_vctrl[b][0] - 0.001;
            fast_fitted[b] = fast_open[b] ? line_delay[b][line_points[b] - 1] : fast_end[b];
            slow_fitted[b] = slow_open[b] ? line_delay[b][0] : slow_end[b];
        end
    endtask

    function automatic bit covers(input int which, input real period);
        return period >= fast_end[which] && period <= slow_end[which];
    endfunction

    // What the fit predicts for an input period. A band whose fitted points cover it can lock, a period that
    // no band reaches even with its extrapolated ends cannot, and anything else depends on the extrapolation.
    localparam int OUTSIDE = 0;
    localparam int INSIDE = 1;
    localparam int UNFITTED = 2;

    function automatic int coverage(input int which, input real period);
        if (period >= fast_fitted[which] && period <= slow_fitted[which]) return INSIDE;
        if ((slow_open[which] && period > slow_fitted[which]) || (fast_open[which] && period < fast_fitted[which]))
            return UNFITTED;
        return OUTSIDE;
    endfunction

    function automatic int best_coverage(input real period);
        int best;
        best = OUTSIDE;
        for (int b = 0; b < 4; b++) begin
            if (coverage(b, period) == INSIDE) return INSIDE;
            if (coverage(b, period) == UNFITTED) best = UNFITTED;
        end
        return best;
    endfunction

    function automatic int covering_band(input real period);
        for (int b = 0; b < 4; b++)
            if (covers(b, period)) return b;
        return -1;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Checks

    string case_name = "";
    int failures = 0;
    string failed_checks = "";
    string details = "";
    string not_run = "";

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failed_checks == "") failed_checks = what;
            else failed_checks = {failed_checks, "; ", what};
            $display("  check failed at %0.1f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic note(input string text);
        if (details == "") details = text;
        else details = {details, ", ", text};
    endtask

    // A case that this fit cannot decide is reported as not run, never as a pass.
    task automatic skip(input string reason);
        not_run = reason;
        $display("  not run: %s", reason);
    endtask

    // Sequence rules, watched every divided cycle of every case

    localparam int RULES = 12;
    string rule_names[RULES] = '{
        "an output is unknown after reset",
        "PFD enabled with the line gate shut",
        "pfd_en rose in the same cycle as line_en",
        "line gate shut in the cycle pfd_en fell",
        "line gate shut for fewer than three cycles",
        "filter preset while the PFD is enabled",
        "band changed while the PFD was enabled",
        "lock claimed with search_fail set",
        "lock declared with vctrl outside the window",
        "force-up held past 64 samples",
        "force-up released before eight quiet samples",
        "PFD enabled for fewer than four cycles"
    };
    bit rule_broken[RULES];

    bit monitor_on = 1'b0;
    logic line_last = 1'b0;
    logic pfd_last = 1'b0;
    logic fu_last = 1'b0;
    logic lock_last = 1'b0;
    logic [1:0] band_last = 2'd0;
    int shut_cycles = 0;
    int pfd_cycles = 0;
    int force_cycles = 0;
    int force_cycles_max = 0;
    int force_state_cycles = 0;
    int force_state_max = 0;
    int quiet_run = 0;
    int quiet_history[6];
    int cycle = 0;
    int lock_rises = 0;
    int lock_falls = 0;
    bit lock_seen = 1'b0;
    bit search_seen = 1'b0;
    bit high_check_seen = 1'b0;
    bit low_check_seen = 1'b0;
    bit preset_mid_seen = 1'b0;
    int pfd_fall_cycle = -1;
    int line_fall_cycle = -1;

    task automatic rule(input int index);
        if (!rule_broken[index])
            $display("  rule broken at %0.1f ns: %s", $realtime / 1000.0, rule_names[index]);
        rule_broken[index] = 1'b1;
    endtask

    always @(negedge clk_div) begin
        int quiet_best;

        cycle++;
        if (monitor_on) begin
            if ((^{reg_rdata, band, line_en, pfd_en, fu_en, preset_en, preset_sel, icode, bypass}) === 1'bx) rule(0);
            if (pfd_en && !line_en) rule(1);
            if (pfd_en && !pfd_last && !line_last) rule(2);
            if (!line_en && line_last && pfd_last) rule(3);
            if (line_en && !line_last && shut_cycles < 3) rule(4);
            if (preset_en && pfd_en) rule(5);
            if (band != band_last && (pfd_en || pfd_last)) rule(6);
            if (dut.lock && dut.search_fail) rule(7);
            if (dut.lock && !lock_last && (vctrl < window_low_v || vctrl > window_high_v)) rule(8);

            force_cycles = fu_en && pfd_en ? force_cycles + 1 : 0;
            if (force_cycles > force_cycles_max) force_cycles_max = force_cycles;
            if (force_cycles > 64 + 4) rule(9);
            force_state_cycles = dut.state_code == 3'(STATE_FORCE) ? force_state_cycles + 1 : 0;
            if (force_state_cycles > force_state_max) force_state_max = force_state_cycles;

            // The logic counts synchronised samples, so we allow a few cycles of skew against our own count.
            quiet_best = 0;
            foreach (quiet_history[k])
                if (quiet_history[k] > quiet_best) quiet_best = quiet_history[k];
            if (!fu_en && fu_last && pfd_en && quiet_best < 7) rule(10);
            for (int k = 5; k > 0; k--) quiet_history[k] = quiet_history[k - 1];
            quiet_run = slow_seen ? 0 : quiet_run + 1;
            quiet_history[0] = quiet_run;

            if (dut.lock) lock_seen = 1'b1;
            if (dut.lock && !lock_last) lock_rises++;
            if (!dut.lock && lock_last) lock_falls++;
            if (dut.state_code == STATE_SEARCH) search_seen = 1'b1;
            if (dut.state_code == STATE_CHECK && preset_en && preset_sel == 2'd2) high_check_seen = 1'b1;
            if (dut.state_code == STATE_CHECK && preset_en && preset_sel == 2'd0) low_check_seen = 1'b1;
            if (!pfd_en && preset_en && preset_sel == 2'd1) preset_mid_seen = 1'b1;
            if (!pfd_en && pfd_last) pfd_fall_cycle = cycle;
            if (!pfd_en && pfd_last && pfd_cycles < 4) rule(11);
            pfd_cycles = pfd_en ? pfd_cycles + 1 : 0;
            if (!line_en && line_last) line_fall_cycle = cycle;
        end
        shut_cycles = line_en ? 0 : shut_cycles + 1;
        line_last = line_en;
        pfd_last = pfd_en;
        fu_last = fu_en;
        lock_last = dut.lock;
        band_last = band;
    end

    // Cases are limited by input cycles, so a stopped divider cannot hang the run.
    int input_cycles = 0;
    int input_cycle_limit = 400000;

    always @(posedge clk_in) begin
        input_cycles++;
        if (input_cycles == input_cycle_limit) begin
            check(1'b0, "case ran out of input cycles");
            finish_case();
        end
    end

    // Register port

    task automatic write_reg(input logic [1:0] address, input logic [7:0] data);
        @(negedge clk_div);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_div);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(input logic [1:0] address, output logic [7:0] data);
        @(negedge clk_div);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // Sequence helpers

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk_div);
    endtask

    task automatic start(input real period);
        period_ps = period;
        rst_n = 1'b0;
        repeat (24) @(posedge clk_in);
        @(negedge clk_div);
        rst_n = 1'b1;
        monitor_on = 1'b1;
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!dut.lock && cycles < limit) begin
            @(negedge clk_div);
            cycles++;
        end
    endtask

    task automatic wait_state(input int state, input int limit, output int cycles);
        cycles = 0;
        while (dut.state_code != 3'(state) && cycles < limit) begin
            @(negedge clk_div);
            cycles++;
        end
    endtask

    // Lock within the limit in a band that covers the input, then hold it with a small static error.
    task automatic expect_lock(input string what, input int limit);
        int cycles;
        logic [7:0] status;

        wait_lock(limit, cycles);
        check(dut.lock, $sformatf("%s: no lock within %0d cycles", what, limit));
        if (!dut.lock) return;
        note($sformatf("%s: band %0d after %0d cycles", what, band, cycles));
        check(covers(band, period_ps), $sformatf("%s: band %0d does not cover %0.1f ps", what, band, period_ps));
        wait_cycles(100);
        if (vctrl < line_vctrl[band][0] - 0.001 || vctrl > line_vctrl[band][line_points[band] - 1] + 0.001)
            note($sformatf("%s: vctrl %0.3f V beyond band %0d's fitted points", what, vctrl, band));
        check(dut.lock, $sformatf("%s: lock not held for 100 cycles", what));
        check(magnitude(error_ps) <= 5.0, $sformatf("%s: static error %0.2f ps", what, error_ps));
        check(vctrl >= window_low_v && vctrl <= window_high_v, $sformatf("%s: vctrl %0.3f V outside the window", what, vctrl));
        read_reg(ADDR_STATUS, status);
        check(status[0] == 1'b1 && status[2] == 1'b0 && status[4:3] == band && status[7:5] == 3'(STATE_TRACK),
              $sformatf("%s: STATUS reads %b", what, status));
    endtask

    // Cold start at one input period
    task automatic run_cold(input real period);
        start(period);
        expect_lock("cold start", 2000);
        check(!dut.search_fail, "search_fail set on a cold start in range");
    endtask

    // An input that no band covers must end in search_fail and never in lock.
    task automatic run_unreachable(input real period);
        int cycles;
        logic [7:0] status;

        start(period);
        wait_state(STATE_FAIL, 3000, cycles);
        check(dut.state_code == 3'(STATE_FAIL), "sequencer did not stop in its fail state");
        wait_cycles(500);
        read_reg(ADDR_STATUS, status);
        check(status[2] == 1'b1, $sformatf("search_fail not set (STATUS %b)", status));
        check(!lock_seen, "lock claimed");
        note($sformatf("search_fail after %0d cycles, last band %0d", cycles, band));
    endtask

    // Input at a band edge, 2% either side
    task automatic run_edge(input int which, input bit slow_side, input bit above);
        real band_edge;
        real period;
        int expected;

        // An edge beyond the band's fitted points is taken at its last fitted point instead.
        band_edge = slow_side ? slow_fitted[which] : fast_fitted[which];
        period = band_edge * (above ? 1.02 : 0.98);
        note($sformatf("%0.1f ps", period));
        if (slow_side ? slow_open[which] : fast_open[which])
            note($sformatf("edge at band %0d's last fitted point", which));
        expected = best_coverage(period);
        if (expected == INSIDE) run_cold(period);
        else if (expected == OUTSIDE) run_unreachable(period);
        else skip($sformatf("%0.1f ps lies beyond the fitted points of every band that might reach it", period));
    endtask

    // Input 20% slower than band 3 at the bottom of the window
    task automatic run_below_range();
        real period;

        period = 1.2 * delay_at(3, window_low_v);
        note($sformatf("%0.1f ps", period));
        if (best_coverage(period) == OUTSIDE) run_unreachable(period);
        else if (best_coverage(period) == UNFITTED)
            skip($sformatf("band 3 is fitted only down to %0.3f V, so no period is known to be out of reach",
                           line_vctrl[3][0]));
        else check(1'b0, "a band's fitted points cover a period 20% beyond band 3 at vlo");
    endtask

    // Standby or bypass of a locked loop, and the way back
    task automatic run_hold(input logic [1:0] mode, input real hold_ns);
        logic [1:0] kept_band;
        real held_vctrl;
        int hold_cycles;
        int write_cycle;
        int mismatches;
        logic [7:0] status;

        start(250.0);
        expect_lock("before", 2000);
        kept_band = band;
        held_vctrl = vctrl;

        write_cycle = cycle;
        write_reg(ADDR_MODE, {6'd0, mode});
        wait_cycles(4);
        check(!pfd_en && !line_en, "PFD or line still on after the mode write");
        check(line_fall_cycle - pfd_fall_cycle == 1 && pfd_fall_cycle > write_cycle,
              $sformatf("pfd_en fell at cycle %0d and line_en at %0d", pfd_fall_cycle - write_cycle,
                        line_fall_cycle - write_cycle));
        check(bypass == (mode == 2'd1), "bypass does not follow the mode");
        read_reg(ADDR_STATUS, status);
        check(status[7:5] == 3'(STATE_HOLD) && status[0] == 1'b0, $sformatf("STATUS in hold reads %b", status));

        if (mode == 2'd1) begin
            mismatches = 0;
            repeat (400) begin
                @(clk_in);
                #1;
                if (clk_out !== clk_in) mismatches++;
            end
            check(mismatches == 0, $sformatf("clk_out missed clk_in at %0d of 400 edges", mismatches));
        end

        hold_cycles = int'(hold_ns * 1000.0 / (8.0 * period_ps));
        wait_cycles(hold_cycles);
        // Past HOLD_CYCLES the filter is preset to vmid while still held, and the restart needs no preset.
        if (hold_cycles > dut.HOLD_CYCLES)
            check(band == kept_band && preset_en && preset_sel == 2'd1 && !line_en && !pfd_en,
                  "band, vmid preset or line wrong late in a long hold");
        else
            check(band == kept_band && !preset_en && !line_en && !pfd_en, "band, preset or line moved in hold");
        note($sformatf("vctrl moved %0.1f mV in hold", (vctrl - held_vctrl) * 1000.0));

        search_seen = 1'b0;
        preset_mid_seen = 1'b0;
        write_cycle = cycle;
        write_reg(ADDR_MODE, 8'd0);
        repeat (64) @(posedge clk_in);
        check(magnitude(error_ps) <= 5.0, $sformatf("error %0.2f ps 64 input cycles after the exit", error_ps));
        check(!bypass, "bypass still set after the exit");
        expect_lock("after", 1000);
        check(!search_seen, "a new search ran on the way back");
        check(band == kept_band, "band changed over the hold");
        if (hold_cycles <= dut.HOLD_CYCLES)
            check(!preset_mid_seen, "vmid preset after a short hold");
    endtask

    // Standby entered during the search; leaving it searches again.
    task automatic run_standby_in_search();
        int cycles;

        start(285.7);
        wait_state(STATE_CHECK, 500, cycles);
        check(dut.state_code == 3'(STATE_CHECK), "no check state seen");
        write_reg(ADDR_MODE, 8'd2);
        wait_cycles(4);
        check(dut.state_code == 3'(STATE_HOLD) && !line_en && !pfd_en, "search not stopped by standby");
        wait_cycles(100);
        search_seen = 1'b0;
        write_reg(ADDR_MODE, 8'd0);
        expect_lock("after standby", 2000);
        check(search_seen, "no search after a standby that interrupted one");
    endtask

    // Register writes while the search runs
    task automatic run_registers_search();
        int cycles;
        logic [7:0] value;

        start(285.7);
        wait_state(STATE_SEARCH, 100, cycles);
        write_reg(ADDR_ICODE, 8'h2a);
        check(icode == 6'h2a, "icode does not follow ICODE");
        read_reg(ADDR_ICODE, value);
        check(value == 8'h2a, $sformatf("ICODE reads %h", value));
        write_reg(ADDR_STATUS, 8'hff);
        read_reg(ADDR_MODE, value);
        check(value == 8'd0, $sformatf("MODE reads %h", value));
        read_reg(ADDR_BAND, value);
        check(value == {6'd0, band}, $sformatf("BAND reads %h with band %0d", value, band));
        check(dut.state_code == 3'(STATE_SEARCH) || dut.state_code == 3'(STATE_CHECK),
              "ICODE or STATUS write disturbed the search");

        // A band write restarts the search.
        wait_state(STATE_CHECK, 200, cycles);
        search_seen = 1'b0;
        write_reg(ADDR_BAND, 8'd0);
        wait_cycles(2);
        check(search_seen, "BAND write during the check did not restart the search");
        expect_lock("after the writes", 2000);
    endtask

    // Register writes in lock, and the interpolator code on clk_out
    task automatic run_registers_lock();
        logic [7:0] value;
        real phase[4];
        real spread;
        realtime rise;

        start(285.7);
        expect_lock("before", 2000);
        lock_falls = 0;
        for (int step = 0; step < 4; step++) begin
            write_reg(ADDR_ICODE, 8'(step * 16));
            read_reg(ADDR_ICODE, value);
            check(value == 8'(step * 16) && icode == 6'(step * 16), $sformatf("ICODE reads %h", value));
            wait_cycles(8);
            @(posedge clk_in);
            rise = $realtime;
            @(posedge clk_out);
            phase[step] = ($realtime - rise) / period_ps;
            phase[step] = phase[step] - $floor(phase[step]);
        end
        spread = 0.0;
        for (int step = 1; step < 4; step++) begin
            real moved;
            moved = phase[step] - phase[0];
            moved = moved - $floor(moved);
            spread = magnitude(moved - 0.25 * step) > spread ? magnitude(moved - 0.25 * step) : spread;
        end
        check(spread < 0.03, $sformatf("clk_out phase off its code by %0.3f periods", spread));
        note($sformatf("phase error of the code %0.3f periods", spread));

        write_reg(ADDR_MODE, 8'd0);
        write_reg(ADDR_STATUS, 8'd0);
        read_reg(ADDR_BAND, value);
        check(value == {6'd0, band}, $sformatf("BAND reads %h with band %0d", value, band));
        wait_cycles(50);
        check(dut.lock && lock_falls == 0 && !dut.lock_lost, "register writes disturbed the lock");
    endtask

    // A locked band keeps its lock over an input step when its fitted points cover the new period and its old
    // delay stays below the false-lock threshold at the new period. It loses lock when it cannot reach the new
    // period or the old delay trips the detector, and an old delay within 5 ps of the threshold can go either way.
    localparam int STEP_KEPT = 0;
    localparam int STEP_LOST = 1;
    localparam int STEP_EITHER = 2;
    localparam int STEP_UNFITTED = 3;

    function automatic int step_outcome(input int which, input real from, input real to);
        real trip;

        trip = falselock_periods * to;
        if (coverage(which, to) == UNFITTED) return STEP_UNFITTED;
        if (coverage(which, to) == OUTSIDE || from > trip + 5.0) return STEP_LOST;
        if (from >= trip - 5.0) return STEP_EITHER;
        return STEP_KEPT;
    endfunction

    task automatic step_input(input string what, input real to, output bit lost, output bit decided);
        int outcome;
        int cycles;

        outcome = step_outcome(band, period_ps, to);
        lost = 1'b0;
        decided = outcome != STEP_UNFITTED;
        if (!decided) begin
            skip($sformatf("whether band %0d reaches %0.1f ps lies beyond its fitted points", band, to));
            return;
        end

        period_ps = to;
        cycles = 0;
        while (dut.lock && cycles < 300) begin @(negedge clk_div); cycles++; end
        lost = !dut.lock;
        if (outcome == STEP_LOST) check(lost, $sformatf("step to %s not seen as loss of lock", what));
        if (outcome == STEP_KEPT) check(!lost, $sformatf("step to %s inside band %0d dropped lock", what, band));
        if (lost) begin
            check(dut.lock_lost, $sformatf("lock_lost not set by the step to %s", what));
            note($sformatf("%s: lost after %0d cycles", what, cycles));
        end else begin
            note($sformatf("%s: tracked in band %0d", what, band));
        end
    endtask

    // Frequency steps from 4.0 to 3.0 GHz and back, lost or tracked as the locked band's fit predicts
    task automatic run_frequency_step();
        bit lost;
        bit decided;
        logic [7:0] status;

        start(250.0);
        expect_lock("4.0 GHz", 2000);

        step_input("3.0 GHz", 1000.0 / 3.0, lost, decided);
        if (!decided) return;
        expect_lock("3.0 GHz", 3000);
        read_reg(ADDR_STATUS, status);
        check(status[1] == lost, $sformatf("lock_lost reads %b after %s step", status[1], lost ? "a lost" : "a tracked"));

        step_input("4.0 GHz", 250.0, lost, decided);
        if (!decided) return;
        expect_lock("4.0 GHz again", 3000);

        write_reg(ADDR_STATUS, 8'd0);
        read_reg(ADDR_STATUS, status);
        check(status[1] == 1'b0 && status[0] == 1'b1, $sformatf("STATUS after the clear reads %b", status));
    endtask

    // Overridden band that covers the input
    task automatic run_override_fit();
        int chosen;
        logic [7:0] value;

        start(285.7);
        chosen = covering_band(285.7);
        check(chosen >= 0, "no band covers 285.7 ps");
        if (chosen < 0) return;
        chosen = chosen == 3 ? 3 : (covers(chosen + 1, 285.7) ? chosen + 1 : chosen);
        write_reg(ADDR_BAND, {5'd0, 1'b1, 2'(chosen)});
        high_check_seen = 1'b0;
        low_check_seen = 1'b0;
        expect_lock("override", 2000);
        check(band == 2'(chosen), $sformatf("locked in band %0d, not the overridden %0d", band, chosen));
        check(high_check_seen && low_check_seen, "overridden band not checked at both levels");
        read_reg(ADDR_BAND, value);
        check(value == {5'd0, 1'b1, 2'(chosen)}, $sformatf("BAND reads %h", value));
    endtask

    // Overridden band that is too slow even at the high check level, so force-up times out.
    task automatic run_override_slow();
        int cycles;
        real period;

        period = 0.85 * fast_end[3] / falselock_periods;
        note($sformatf("%0.1f ps", period));
        start(period);
        write_reg(ADDR_BAND, 8'b111);
        wait_state(STATE_FAIL, 2000, cycles);
        check(dut.state_code == 3'(STATE_FAIL), "sequencer did not stop after the force-up timeout");
        check(dut.search_fail, "search_fail not set");
        check(band == 2'd3, "overridden band not kept");
        check(force_state_max == 64, $sformatf("force-up waited %0d samples, not 64", force_state_max));
        wait_cycles(3);
        check(!fu_en && !pfd_en, "force-up or PFD still on after the timeout");
        note($sformatf("force-up timed out after %0d samples", force_state_max));
        wait_cycles(200);
        check(!lock_seen, "lock claimed");
    endtask

    // Lock detector against a pinned early/late bit and short excursions
    task automatic run_lock_window();
        start(285.7);
        expect_lock("first", 2000);
        lock_falls = 0;

        pin_early = 1'b1;
        pinned_early = 1'b1;
        wait_cycles(300);
        pinned_early = 1'b0;
        wait_cycles(300);
        pin_early = 1'b0;
        check(lock_falls == 0 && !dut.lock_lost, "early/late bit resting on one side lost lock");

        force_high = 1'b1;
        wait_cycles(12);
        force_high = 1'b0;
        wait_cycles(30);
        check(lock_falls == 0 && !dut.lock_lost, "12 samples above the window lost lock");

        force_high = 1'b1;
        wait_cycles(20);
        force_high = 1'b0;
        wait_cycles(2);
        check(lock_falls == 1 && dut.lock_lost, "20 samples above the window did not lose lock");
        expect_lock("after the window", 3000);

        write_reg(ADDR_STATUS, 8'd0);
        wait_cycles(2);
        check(!dut.lock_lost, "lock_lost not cleared by a STATUS write");
        force_slow = 1'b1;
        wait_cycles(2);
        force_slow = 1'b0;
        wait_cycles(6);
        check(!dut.lock && dut.lock_lost, "fl_active in tracking did not lose lock");
        expect_lock("after fl_active", 3000);
    endtask

    // Case list

    string case_list[$] = '{
        "cold_3g0", "cold_3g5", "cold_4g0",
        "edge_b0_fast_minus", "edge_b0_fast_plus", "edge_b0_slow_minus", "edge_b0_slow_plus",
        "edge_b1_fast_minus", "edge_b1_fast_plus", "edge_b1_slow_minus", "edge_b1_slow_plus",
        "edge_b2_fast_minus", "edge_b2_fast_plus", "edge_b2_slow_minus", "edge_b2_slow_plus",
        "edge_b3_fast_minus", "edge_b3_fast_plus", "edge_b3_slow_minus", "edge_b3_slow_plus",
        "below_range", "standby_1us", "standby_20us", "bypass", "standby_in_search",
        "registers_search", "registers_lock", "frequency_step", "override_fit", "override_slow",
        "lock_window"
    };

    task automatic finish_case();
        foreach (rule_broken[index])
            check(!rule_broken[index], rule_names[index]);
        if (failures == 0 && not_run != "")
            $display("* case %s: not run (%s)", case_name, not_run);
        else if (failures == 0)
            $display("* case %s: pass (%s)", case_name, details);
        else
            $display("* case %s: FAIL (%s)", case_name, failed_checks);
        $display("case_failures = %0d", failures);
        $finish;
    endtask

    initial begin
        string name;
        string side;
        string position;
        int which;

        if ($test$plusargs("list")) begin
            foreach (case_list[index]) $display("case %s", case_list[index]);
            $finish;
        end
        read_params();
        if (!$value$plusargs("case=%s", name)) $fatal(1, "capvane_tb: no +case=NAME given");
        case_name = name;

        if (name == "cold_3g0") run_cold(1000.0 / 3.0);
        else if (name == "cold_3g5") run_cold(1000.0 / 3.5);
        else if (name == "cold_4g0") run_cold(250.0);
        else if (name.substr(0, 5) == "edge_b") begin
            side = name.substr(6, 6);
            which = side.atoi();
            side = name.substr(8, 11);
            position = name.substr(13, name.len() - 1);
            run_edge(which, side == "slow", position == "plus");
        end
        else if (name == "below_range") run_below_range();
        else if (name == "standby_1us") run_hold(2'd2, 1000.0);
        else if (name == "standby_20us") run_hold(2'd2, 20000.0);
        else if (name == "bypass") run_hold(2'd1, 1000.0);
        else if (name == "standby_in_search") run_standby_in_search();
        else if (name == "registers_search") run_registers_search();
        else if (name == "registers_lock") run_registers_lock();
        else if (name == "frequency_step") run_frequency_step();
        else if (name == "override_fit") run_override_fit();
        else if (name == "override_slow") run_override_slow();
        else if (name == "lock_window") run_lock_window();
        else $fatal(1, "capvane_tb: unknown case %s", name);

        finish_case();
    end

endmodule
