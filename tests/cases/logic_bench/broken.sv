// ------------------------------------------------------------------
// broken.sv   testbench with a missing semicolon
// ------------------------------------------------------------------

module broken_tb;
    initial begin
        $display("failures = 0")
    end
endmodule
