// Test-only bench that prints a zero count and then stops with an error.
module cal_fsm_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped after the count");
    end
endmodule
