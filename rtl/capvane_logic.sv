`timescale 1ps/1fs

// Capvane logic on clk_div: flag synchronisers, register block and the start-up sequencer
module capvane_logic #(
    // Standby or bypass longer than this presets the filter to vmid before the restart. It must stay below the
    // filter's hold time at ss_hot, where the gate capacitor leaks most.
    parameter int HOLD_CYCLES = 64,
    // Wait after a band or preset change before the eight votes. It covers the synchroniser and several preset
    // time constants (4 ns in the typical model parameters).
    parameter int SETTLE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       early_late,
    input  logic       fl_active,
    input  logic       vc_low,
    input  logic       vc_high,

    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [1:0] band,
    output logic       line_en,
    output logic       pfd_en,
    output logic       fu_en,
    output logic       preset_en,
    output logic [1:0] preset_sel,
    output logic [5:0] icode,
    output logic       bypass
);

    localparam logic [1:0] ADDR_MODE = 2'd0;
    localparam logic [1:0] ADDR_BAND = 2'd1;
    localparam logic [1:0] ADDR_ICODE = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    // Synchronisers

    logic early_sync;
    logic slow_sync;
    logic low_sync;
    logic high_sync;

    capvane_sync sync_early (.clk, .rst_n, .async_in(early_late), .sync_out(early_sync));
    capvane_sync sync_slow (.clk, .rst_n, .async_in(fl_active), .sync_out(slow_sync));
    capvane_sync sync_low (.clk, .rst_n, .async_in(vc_low), .sync_out(low_sync));
    capvane_sync sync_high (.clk, .rst_n, .async_in(vc_high), .sync_out(high_sync));

    // Registers

    logic [1:0] mode;
    logic band_override;
    logic [1:0] band_value;
    logic band_written;
    logic status_written;
    logic lock;
    logic lock_lost;
    logic search_fail;
    logic [2:0] state_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= 2'd0;
            band_override <= 1'b0;
            band_value <= 2'd0;
            icode <= 6'd0;
            band_written <= 1'b0;
            status_written <= 1'b0;
            bypass <= 1'b0;
        end else begin
            band_written <= reg_we && reg_addr == ADDR_BAND;
            status_written <= reg_we && reg_addr == ADDR_STATUS;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_MODE: mode <= reg_wdata[1:0];
                    ADDR_BAND: {band_override, band_value} <= reg_wdata[2:0];
                    ADDR_ICODE: icode <= reg_wdata[5:0];
                    ADDR_STATUS: ;
                endcase
            end
            bypass <= mode == 2'd1;
        end
    end

    // Only the low bits of each register are kept.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [1:0] unused_wdata;
    assign unused_wdata = reg_wdata[7:6];
    /* verilator lint_on UNUSEDSIGNAL */

    always_comb begin
        case (reg_addr)
            ADDR_MODE: reg_rdata = {6'd0, mode};
            ADDR_BAND: reg_rdata = {5'd0, band_override, band_override ? band_value : band};
            ADDR_ICODE: reg_rdata = {2'd0, icode};
            ADDR_STATUS: reg_rdata = {state_code, band, search_fail, lock_lost, lock};
        endcase
    end

    // Sequencer

    capvane_sequencer #(
        .HOLD_CYCLES(HOLD_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sequencer (
        .clk,
        .rst_n,
        .early(early_sync),
        .too_slow_flag(slow_sync),
        .below_window(low_sync),
        .above_window(high_sync),
        .mode,
        .band_override,
        .band_value,
        .band_written,
        .status_written,
        .band,
        .line_en,
        .pfd_en,
        .fu_en,
        .preset_en,
        .preset_sel,
        .lock,
        .lock_lost,
        .search_fail,
        .state_code
    );

endmodule
