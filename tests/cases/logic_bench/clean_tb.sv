// ------------------------------------------------------------------
// clean_tb.sv   testbench that finishes with a summary
// ------------------------------------------------------------------

module clean_tb;
    initial begin
        $display("reads_checked = 3");
        $display("failures = 4");
        $finish;
    end
endmodule
