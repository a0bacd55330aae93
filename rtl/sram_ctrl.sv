// ------------------------------------------------------------------
// sram_ctrl.sv   input registers and access flag of sram16x16
// ------------------------------------------------------------------

module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        done,
    input  logic        wlen,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        we_q,
    output logic        rd,
    output logic        acc
);

    // ==============================================================
    // Asynchronous clears
    // ==============================================================

    logic addr_clear_n;
    logic acc_clear_n;

    // The address is held while a word line may still be up. A reset
    // in the middle of a write would otherwise move the decoder to row 0
    // and write the bitline data there.
    assign addr_clear_n = rst_n | wlen;

    assign acc_clear_n  = rst_n & ~done;

    // ==============================================================
    // Data clock
    // ==============================================================

    logic write_enable;
    logic data_clk;

    // A latch and an AND gate stand in for sg13g2_lgcp_1, which the
    // flow's platform lists as dont-use. The enable is latched while clk
    // is low, so it is steady through the high phase and data_clk cannot
    // glitch.
    always_latch
        if (!clk)
            write_enable <= ce & we;

    assign data_clk = clk & write_enable;

    // ==============================================================
    // Registers
    // ==============================================================

    // Address
    always_ff @(posedge clk or negedge addr_clear_n) begin
        if (!addr_clear_n)
            a_q <= '0;
        else
            a_q <= a;
    end

    // Mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            we_q <= 1'b0;
            rd   <= 1'b0;
        end else begin
            we_q <= ce & we;
            rd   <= ce & ~we;
        end
    end

    // Data, clocked in writes only
    always_ff @(posedge data_clk or negedge rst_n) begin
        if (!rst_n)
            d_q <= '0;
        else
            d_q <= d;
    end

    // Access flag
    always_ff @(posedge clk or negedge acc_clear_n) begin
        if (!acc_clear_n)
            acc <= 1'b0;
        else
            acc <= ce;
    end

endmodule
