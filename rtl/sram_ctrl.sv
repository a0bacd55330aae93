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
    // Registers
    // ==============================================================

    // Address
    always_ff @(posedge clk or negedge addr_clear_n) begin
        if (!addr_clear_n)
            a_q <= '0;
        else
            a_q <= a;
    end

    // Data and mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d_q  <= '0;
            we_q <= 1'b0;
            rd   <= 1'b0;
        end else begin
            d_q  <= d;
            we_q <= ce & we;
            rd   <= ce & ~we;
        end
    end

    // Access flag
    always_ff @(posedge clk or negedge acc_clear_n) begin
        if (!acc_clear_n)
            acc <= 1'b0;
        else
            acc <= ce;
    end

endmodule
