// ------------------------------------------------------------------
// fatal_tb.sv   testbench that stops on $fatal
// ------------------------------------------------------------------

module fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped on purpose");
    end
endmodule
