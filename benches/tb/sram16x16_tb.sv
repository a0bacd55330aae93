// ------------------------------------------------------------------
// sram16x16_tb.sv   self-checking testbench of the macro model
// ------------------------------------------------------------------

`timescale 1ns/10ps

module sram16x16_tb;

    localparam real PERIOD       = 20.0;
    localparam real ACCESS_LIMIT = 5.0;     // the specification's read access
    localparam real LATE_SAMPLE  = 1.0;     // before the next rising edge
    localparam int  DEFAULT_SEED = 1;
    localparam int  RANDOM_OPS   = 240;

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

    // ==============================================================
    // Reference
    // ==============================================================

    logic [15:0] reference [16];
    bit          known     [16];
    logic [15:0] expected_q = 16'h0000;
    string       operation  = "reset";
    bit          checking   = 1'b0;
    int          seed       = DEFAULT_SEED;

    int failures      = 0;
    int reads_checked = 0;
    int q_checks      = 0;

    function automatic logic [15:0] random_word();
        return 16'($random(seed));
    endfunction

    function automatic logic [3:0] random_row();
        return 4'($random(seed));
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %t  %s", $realtime, message);
    endtask

    task automatic check_q(input string when);
        q_checks++;
        if (Q !== expected_q)
            fail($sformatf("%s, Q %s: got %h, expected %h", operation, when, Q, expected_q));
    endtask

    // Q is checked at the access limit and again just before the next edge
    always @(posedge CLK) begin
        #(ACCESS_LIMIT);
        if (checking)
            check_q("at the access limit");
        #(PERIOD - ACCESS_LIMIT - LATE_SAMPLE);
        if (checking)
            check_q("before the next edge");
    end

    // Q must hold still while CE is low
    bit watch_q = 1'b0;

    always @(Q) begin
        if (watch_q)
            fail($sformatf("Q moved to %h with CE low", Q));
    end

    // ==============================================================
    // Accesses
    // ==============================================================

    // Inputs change on the falling edge, half a period from the rising one
    task automatic access(input logic ce_next, input logic we_next, input logic [3:0] row,
                          input logic [15:0] data, input string label);
        @(negedge CLK);
        CE = ce_next;
        WE = we_next;
        A  = row;
        D  = data;
        @(posedge CLK);
        operation = label;
        if (ce_next && we_next) begin
            reference[row] = data;
            known[row]     = 1'b1;
        end else if (ce_next) begin
            if (!known[row])
                $fatal(1, "the sequence reads row %0d, whose content is not known", row);
            expected_q = reference[row];
            reads_checked++;
        end
    endtask

    task automatic write_word(input logic [3:0] row, input logic [15:0] data);
        access(1'b1, 1'b1, row, data, $sformatf("write %h to row %0d", data, row));
    endtask

    task automatic read_word(input logic [3:0] row);
        access(1'b1, 1'b0, row, random_word(), $sformatf("read row %0d", row));
    endtask

    task automatic read_known_rows();
        for (int row = 0; row < 16; row++)
            if (known[row])
                read_word(row);
    endtask

    // ==============================================================
    // March C-
    // ==============================================================

    task automatic march(input logic [15:0] background);
        logic [15:0] inverse;
        inverse = ~background;

        for (int row = 0; row < 16; row++)
            write_word(row, background);
        for (int row = 0; row < 16; row++) begin
            read_word(row);
            write_word(row, inverse);
        end
        for (int row = 0; row < 16; row++) begin
            read_word(row);
            write_word(row, background);
        end
        for (int row = 15; row >= 0; row--) begin
            read_word(row);
            write_word(row, inverse);
        end
        for (int row = 15; row >= 0; row--) begin
            read_word(row);
            write_word(row, background);
        end
        for (int row = 0; row < 16; row++)
            read_word(row);
    endtask

    // ==============================================================
    // Chip enable low
    // ==============================================================

    // A, D and WE move three times a cycle, never near the rising edge
    task automatic idle_cycles(input int cycles);
        @(negedge CLK);
        CE = 1'b0;
        @(posedge CLK);
        operation = "chip enable low";
        watch_q   = 1'b1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            repeat (3) begin
                #(PERIOD / 6);
                WE = $random(seed);
                A  = random_row();
                D  = random_word();
            end
            @(posedge CLK);
        end
        #(PERIOD / 4);
        watch_q = 1'b0;
    endtask

    // ==============================================================
    // Reset in a write
    // ==============================================================

    // The reset comes while the word line is up and the address pins
    // already show another row. Only the row being written may change.
    task automatic reset_in_write(input logic [3:0] row, input logic [3:0] other_row);
        logic [15:0] data;
        data = ~reference[row];

        @(negedge CLK);
        CE = 1'b1;
        WE = 1'b1;
        A  = row;
        D  = data;
        @(posedge CLK);
        operation = $sformatf("reset in a write to row %0d", row);
        checking  = 1'b0;
        known[row] = 1'b0;
        #3.0;
        A = other_row;
        D = ~data;
        #1.0;
        RST_N = 1'b0;
        expected_q = 16'h0000;
        #(ACCESS_LIMIT);
        check_q("in reset, within the write");
        @(negedge CLK);
        CE = 1'b0;
        checking = 1'b1;
        repeat (2) @(posedge CLK);
        @(negedge CLK);
        RST_N = 1'b1;
        operation = "after reset";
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
        $display("seed %0d, VDD %.3f V", seed, VDD);
        for (int row = 0; row < 16; row++)
            known[row] = 1'b0;

        // Reset held over two edges
        #(PERIOD / 4);
        checking = 1'b1;
        repeat (2) @(posedge CLK);
        @(negedge CLK);
        RST_N = 1'b1;

        // Random fill, then reads in random order
        for (int row = 0; row < 16; row++)
            write_word(row, random_word());
        for (int count = 0; count < 32; count++)
            read_word(random_row());

        // March C-, solid and random backgrounds
        march(16'h0000);
        march(random_word());

        // Back to back on one row, every bit turning over
        for (int row = 0; row < 16; row++) begin
            logic [15:0] data;
            data = random_word();
            write_word(row, data);
            read_word(row);
            write_word(row, ~data);
            read_word(row);
            read_word(row ^ 4'hF);
        end

        // Random mix
        for (int count = 0; count < RANDOM_OPS; count++) begin
            if ($random(seed) & 1)
                write_word(random_row(), random_word());
            else
                read_word(random_row());
        end

        // Chip enable low after a read, then after a write
        read_word(random_row());
        idle_cycles(8);
        write_word(random_row(), random_word());
        idle_cycles(8);
        read_known_rows();

        // Reset in a write to row 9 with row 0 on the pins, then another
        // row, each after a read that left Q non-zero
        write_word(4'd3, random_word() | 16'h0101);
        read_word(4'd3);
        reset_in_write(4'd9, 4'd0);
        read_known_rows();
        write_word(4'd9, random_word());
        read_word(4'd9);

        begin
            logic [3:0] row;
            row = random_row() | 4'h1;
            write_word(row ^ 4'h1, random_word() | 16'h8080);
            read_word(row ^ 4'h1);
            reset_in_write(row, row ^ 4'h6);
            read_known_rows();
            write_word(row, random_word());
        end
        read_known_rows();

        // Summary
        @(negedge CLK);
        CE = 1'b0;
        repeat (2) @(posedge CLK);
        checking = 1'b0;
        $display("reads_checked = %0d", reads_checked);
        $display("q_checks = %0d", q_checks);
        $display("last access = %.4f ns", dut.access_ns);
        $display("margin_failures = %0d", dut.margin_failures);
        failures += dut.margin_failures;
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(4000 * PERIOD);
        $fatal(1, "the sequence did not end within 4000 cycles");
    end

endmodule
