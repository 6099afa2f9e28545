`timescale 1ps/1fs

// Reset test of capvane_logic: every output must be known in reset and after it
module reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic early_late = 1'bx;
    logic fl_active = 1'bx;
    logic vc_low = 1'bx;
    logic vc_high = 1'bx;
    logic [1:0] reg_addr = 2'd3;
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

    int unknown_outputs = 0;
    integer seed = 7;

    capvane_logic dut (.*);

    task automatic count_unknown(input string when);
        int found;
        found = 0;
        if ($isunknown(reg_rdata)) begin found++; $display("  %s: reg_rdata = %b", when, reg_rdata); end
        if ($isunknown(band)) begin found++; $display("  %s: band = %b", when, band); end
        if ($isunknown(line_en)) begin found++; $display("  %s: line_en = %b", when, line_en); end
        if ($isunknown(pfd_en)) begin found++; $display("  %s: pfd_en = %b", when, pfd_en); end
        if ($isunknown(fu_en)) begin found++; $display("  %s: fu_en = %b", when, fu_en); end
        if ($isunknown(preset_en)) begin found++; $display("  %s: preset_en = %b", when, preset_en); end
        if ($isunknown(preset_sel)) begin found++; $display("  %s: preset_sel = %b", when, preset_sel); end
        if ($isunknown(icode)) begin found++; $display("  %s: icode = %b", when, icode); end
        if ($isunknown(bypass)) begin found++; $display("  %s: bypass = %b", when, bypass); end
        unknown_outputs += found;
    endtask

    // 500 MHz divided clock, started only after reset is asserted
    initial begin
        #1000;
        forever #1000 clk = ~clk;
    end

    initial begin
        // Reset asserted before any clock edge, with the analog flags still unknown
        #100 rst_n = 1'b0;
        #100 count_unknown("in reset, no clock");
        #20000 count_unknown("in reset, clocked");

        // Flags settle while reset is held, then reset is released
        early_late = 1'b0;
        fl_active = 1'b0;
        vc_low = 1'b0;
        vc_high = 1'b0;
        #10000 rst_n = 1'b1;
        for (int address = 0; address < 4; address++) begin
            #2000 reg_addr = 2'(address);
            #100 count_unknown($sformatf("after release, address %0d", address));
        end

        // Flags toggling through the search
        repeat (200) begin
            @(negedge clk);
            early_late = 1'($random(seed));
        end
        for (int address = 0; address < 4; address++) begin
            #2000 reg_addr = 2'(address);
            #100 count_unknown($sformatf("running, address %0d", address));
        end

        // Reset asserted again in the middle of the search
        rst_n = 1'b0;
        #100 count_unknown("in second reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
