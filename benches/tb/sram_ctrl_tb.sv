// ------------------------------------------------------------------
// sram_ctrl_tb.sv   self-checking testbench of sram_ctrl
// ------------------------------------------------------------------

`timescale 1ns/10ps

module sram_ctrl_tb;

    localparam real PERIOD = 20.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce    = 1'b1;
    logic        we    = 1'b1;
    logic [3:0]  a     = 4'hA;
    logic [15:0] d     = 16'hFFFF;
    logic        done  = 1'b0;
    logic        wlen  = 1'b0;

    wire  [3:0]  a_q;
    wire  [15:0] d_q;
    wire         we_q;
    wire         rd;
    wire         acc;

    sram_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==============================================================
    // Checks
    // ==============================================================

    int passed = 0;
    int failed = 0;

    task automatic check(input string what, input logic [15:0] got, input logic [15:0] expected);
        if (got === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %t  %s: got %h, expected %h", $realtime, what, got, expected);
        end
    endtask

    task automatic check_flags(input string what, input logic rd_expected, input logic we_expected,
                               input logic acc_expected);
        check({what, ", rd"},   rd,   rd_expected);
        check({what, ", we_q"}, we_q, we_expected);
        check({what, ", acc"},  acc,  acc_expected);
    endtask

    // Unknown outputs
    bit armed    = 1'b0;
    int samples  = 0;
    int unknowns = 0;

    always @(clk) begin
        #2;
        if (armed) begin
            samples++;
            if ($isunknown({a_q, d_q, we_q, rd, acc})) begin
                unknowns++;
                $display("FAIL %t  unknown output: a_q %b d_q %b we_q %b rd %b acc %b",
                         $realtime, a_q, d_q, we_q, rd, acc);
            end
        end
    end

    // ==============================================================
    // Stimulus
    // ==============================================================

    // Inputs change on the falling edge, outputs are checked 2 ns after the rising edge
    task automatic access(input logic ce_next, input logic we_next, input logic [3:0] a_next,
                          input logic [15:0] d_next);
        @(negedge clk);
        ce = ce_next;
        we = we_next;
        a  = a_next;
        d  = d_next;
        @(posedge clk);
        #2;
    endtask

    task automatic pulse_done();
        done = 1'b1;
        #1;
        check("acc while done is high", acc, 1'b0);
        done = 1'b0;
        #1;
        check("acc after done", acc, 1'b0);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 8);

        // Reset
        #(2 * PERIOD + 3);
        check("a_q in reset",  a_q,  4'h0);
        check("d_q in reset",  d_q,  16'h0000);
        check_flags("reset", 1'b0, 1'b0, 1'b0);
        armed = 1'b1;

        // The first edge out of reset writes FFFF
        @(negedge clk);
        rst_n = 1'b1;

        // Chip enable low
        access(1'b0, 1'b0, 4'h5, 16'h1234);
        check("a_q, ce low", a_q, 4'h5);
        check("d_q, ce low", d_q, 16'hFFFF);
        check_flags("ce low", 1'b0, 1'b0, 1'b0);
        access(1'b0, 1'b1, 4'h6, 16'h4321);
        check("d_q, ce low, we high", d_q, 16'hFFFF);
        check_flags("ce low, we high", 1'b0, 1'b0, 1'b0);

        // Read
        access(1'b1, 1'b0, 4'h3, 16'hA5A5);
        check("a_q, read", a_q, 4'h3);
        check("d_q, read", d_q, 16'hFFFF);
        check_flags("read", 1'b1, 1'b0, 1'b1);
        #3;
        pulse_done();
        @(negedge clk);
        ce = 1'b0;
        #(PERIOD / 2 - 1);
        check_flags("read, end of cycle", 1'b1, 1'b0, 1'b0);

        // Write
        access(1'b1, 1'b1, 4'hC, 16'h5A5A);
        check("a_q, write", a_q, 4'hC);
        check("d_q, write", d_q, 16'h5A5A);
        check_flags("write", 1'b0, 1'b1, 1'b1);
        #3;
        pulse_done();
        check("we_q after done", we_q, 1'b1);

        // Enable raised while clk is high, which must not clock the data
        access(1'b1, 1'b0, 4'h4, 16'h0F0F);
        check("d_q, read after write", d_q, 16'h5A5A);
        we = 1'b1;
        d  = 16'hF0F0;
        #3;
        check("d_q, we raised with clk high", d_q, 16'h5A5A);
        pulse_done();
        access(1'b0, 1'b1, 4'h4, 16'h3C3C);
        check("d_q, idle after write", d_q, 16'h5A5A);

        // Back to back, a done pulse in every cycle
        access(1'b1, 1'b0, 4'h1, 16'h0001);
        check("a_q, read 1", a_q, 4'h1);
        check("d_q, read 1", d_q, 16'h5A5A);
        check_flags("read 1", 1'b1, 1'b0, 1'b1);
        #3;
        pulse_done();
        access(1'b1, 1'b1, 4'h2, 16'h8000);
        check("a_q, write 2", a_q, 4'h2);
        check("d_q, write 2", d_q, 16'h8000);
        check_flags("write 2", 1'b0, 1'b1, 1'b1);
        #3;
        pulse_done();
        access(1'b1, 1'b0, 4'hF, 16'h0000);
        check("a_q, read 15", a_q, 4'hF);
        check("d_q, read 15", d_q, 16'h8000);
        check_flags("read 15", 1'b1, 1'b0, 1'b1);
        #3;
        pulse_done();
        access(1'b0, 1'b0, 4'hF, 16'h0000);
        check("d_q, idle after back to back", d_q, 16'h8000);
        check_flags("idle after back to back", 1'b0, 1'b0, 1'b0);

        // done held high over a clock edge
        @(negedge clk);
        ce   = 1'b1;
        we   = 1'b0;
        done = 1'b1;
        @(posedge clk);
        #2;
        check_flags("done over the edge", 1'b1, 1'b0, 1'b0);
        done = 1'b0;
        #1;
        check("acc after a long done", acc, 1'b0);

        // Reset while a word line is up
        access(1'b1, 1'b1, 4'h9, 16'hC3C3);
        wlen = 1'b1;
        @(negedge clk);
        a  = 4'h6;
        #1;
        rst_n = 1'b0;
        #1;
        check("a_q, reset with wlen high", a_q, 4'h9);
        check("d_q, reset with wlen high", d_q, 16'h0000);
        check_flags("reset with wlen high", 1'b0, 1'b0, 1'b0);
        #3;
        check("a_q, wlen still high", a_q, 4'h9);
        wlen = 1'b0;
        #1;
        check("a_q after wlen falls", a_q, 4'h0);
        @(posedge clk);
        #2;
        check("a_q, clocked in reset", a_q, 4'h0);
        check_flags("clocked in reset", 1'b0, 1'b0, 1'b0);

        // Recovery, idle on the first edge
        @(negedge clk);
        ce    = 1'b0;
        rst_n = 1'b1;
        access(1'b1, 1'b0, 4'h7, 16'h00FF);
        check("a_q after reset", a_q, 4'h7);
        check("d_q, read after reset", d_q, 16'h0000);
        check_flags("read after reset", 1'b1, 1'b0, 1'b1);
        access(1'b1, 1'b1, 4'h7, 16'h00FF);
        check("d_q, write after reset", d_q, 16'h00FF);

        // Summary
        armed = 1'b0;
        check("unknown output samples", unknowns, 0);
        check("samples taken", samples > 20, 1'b1);
        $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
        $finish_and_return(failed != 0);
`else
        if (failed != 0)
            $fatal(1);
        $finish;
`endif
    end

endmodule
