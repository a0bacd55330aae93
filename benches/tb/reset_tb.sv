// ------------------------------------------------------------------
// reset_tb.sv   unknown outputs of the macro model after reset
// ------------------------------------------------------------------

`timescale 1ns/10ps

module reset_tb;

    localparam real PERIOD       = 20.0;
    localparam int  DEFAULT_SEED = 1;
    localparam int  REPORTED     = 20;

    // RST_N is low from power-up, and every other input is driven
    logic        CLK   = 1'b0;
    logic        RST_N = 1'b0;
    logic        CE    = 1'b0;
    logic        WE    = 1'b0;
    logic [3:0]  A     = 4'h0;
    logic [15:0] D     = 16'h0000;
    wire  [15:0] Q;
    real         VDD   = 1.20;
    real         VSS   = 0.0;

    sram16x16_model dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    int seed = DEFAULT_SEED;
    bit known [16];

    // ==============================================================
    // Samples
    // ==============================================================

    // Q is sampled at both clock edges and at three points between them
    bit armed           = 1'b0;
    int samples         = 0;
    int unknown_outputs = 0;
    int reported        = 0;

    task automatic sample();
        int unknown;
        unknown = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if ($isunknown(Q[bit_index]))
                unknown++;
        samples++;
        if (unknown != 0) begin
            unknown_outputs += unknown;
            reported++;
            if (reported <= REPORTED)
                $display("UNKNOWN %t  Q %b, RST_N %b", $realtime, Q, RST_N);
        end
    endtask

    always @(CLK) begin
        if (armed) begin
            sample();
            repeat (3) begin
                #(PERIOD / 8);
                sample();
            end
        end
    end

    // ==============================================================
    // Accesses
    // ==============================================================

    task automatic access(input logic ce_next, input logic we_next, input logic [3:0] row);
        @(negedge CLK);
        CE = ce_next;
        WE = we_next;
        A  = row;
        D  = 16'($random(seed));
        if (ce_next && !we_next && !known[row])
            $fatal(1, "the sequence reads row %0d before writing it", row);
        @(posedge CLK);
        if (ce_next && we_next)
            known[row] = 1'b1;
    endtask

    // Called at the rising edge of the access that the reset cuts short
    task automatic reset_at(input real delay);
        #(delay);
        RST_N = 1'b0;
        @(negedge CLK);
        CE = 1'b0;
        repeat (2) @(negedge CLK);
        RST_N = 1'b1;
    endtask

    // ==============================================================
    // Sequence
    // ==============================================================

    initial begin
        $timeformat(-9, 2, " ns", 10);
        if (!$value$plusargs("seed=%d", seed))
            seed = DEFAULT_SEED;
        if (!$value$plusargs("vdd=%f", VDD))
            VDD = 1.20;
        for (int row = 0; row < 16; row++)
            known[row] = 1'b0;

        // Power-up reset, counted from the first clock edge
        @(posedge CLK);
        armed = 1'b1;
        repeat (2) @(negedge CLK);
        RST_N = 1'b1;

        // Writes, reads and a random mix
        for (int row = 0; row < 16; row++)
            access(1'b1, 1'b1, row);
        for (int row = 15; row >= 0; row--)
            access(1'b1, 1'b0, row);
        for (int count = 0; count < 64; count++)
            access(1'b1, 1'($random(seed)), 4'($random(seed)));
        repeat (4)
            access(1'b0, 1'($random(seed)), 4'($random(seed)));

        // Reset in a read, then in a write whose row is written again
        access(1'b1, 1'b0, 4'd5);
        reset_at(2.0);
        access(1'b1, 1'b0, 4'd5);
        access(1'b1, 1'b1, 4'd12);
        known[12] = 1'b0;
        reset_at(4.0);
        for (int row = 0; row < 16; row++)
            if (known[row])
                access(1'b1, 1'b0, row);
        access(1'b1, 1'b1, 4'd12);
        access(1'b1, 1'b0, 4'd12);
        repeat (2)
            access(1'b0, 1'b0, 4'd0);

        // Summary
        armed = 1'b0;
        #(PERIOD);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog
    initial begin
        #(2000 * PERIOD);
        $fatal(1, "the sequence did not end within 2000 cycles");
    end

endmodule
