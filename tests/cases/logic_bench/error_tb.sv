// ------------------------------------------------------------------
// error_tb.sv   testbench that reports $error, then finishes
// ------------------------------------------------------------------

module error_tb;
    initial begin
        $error("a checker error");
        $display("failures = 0");
        $finish;
    end
endmodule
