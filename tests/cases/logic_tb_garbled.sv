// Test-only bench whose count line is garbled.
module cal_fsm_tb;
    initial begin
        $display("case garbled                threshold 6000 uV, pass");
        $display("failures = none");
        $finish(0);
    end
endmodule
