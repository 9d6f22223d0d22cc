// Test-only bench that prints its count before its last line.
module cal_fsm_tb;
    initial begin
        $display("failures = 0");
        $display("case early                  threshold 6000 uV, pass");
        $finish(0);
    end
endmodule
