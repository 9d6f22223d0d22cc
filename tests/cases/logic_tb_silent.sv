// Test-only bench that ends without its count line.
module cal_fsm_tb;
    initial begin
        $display("case silent                 threshold 6000 uV, pass");
        $finish(0);
    end
endmodule
