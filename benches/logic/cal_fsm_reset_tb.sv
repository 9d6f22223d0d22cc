// Reset test of cal_fsm from unknown inputs: every output bit must be known once reset has been asserted.
`timescale 1ns / 1ps

module cal_fsm_reset_tb;

    localparam real HALF_PERIOD = 12.5;
    localparam real PERIOD = 25.0;
    localparam real SAMPLE_STEP = 1.3;
    localparam real BETTER_STEP = 7.3;
    localparam real WATCHDOG = 1.0e5;

    // Every input unknown until driven
    logic       clk;
    logic       rst_n;
    logic       better;
    logic [3:0] code;
    logic       load;
    logic       done;

    cal_fsm dut (
        .clk   (clk),
        .rst_n (rst_n),
        .better(better),
        .code  (code),
        .load  (load),
        .done  (done)
    );

    int  seed = 1;
    int  samples = 0;
    int  unknown_outputs = 0;
    int  ones = 0;
    int  zeros = 0;
    bit  finished = 1'b0;

    // Clock
    initial begin
        #(40.0);
        clk = 1'b0;
        forever #(HALF_PERIOD) clk = ~clk;
    end

    // better driven both ways off the clock grid from the first reset on
    initial begin
        wait (rst_n === 1'b0);
        forever begin
            better = $random(seed);
            if (better) ones++;
            else zeros++;
            #(BETTER_STEP);
        end
    end

    // Output bits sampled off the clock grid from just after the first reset
    initial begin
        wait (rst_n === 1'b0);
        #(0.1);
        while (!finished) begin
            samples++;
            foreach (code[i])
                if ($isunknown(code[i])) unknown_outputs++;
            if ($isunknown(load)) unknown_outputs++;
            if ($isunknown(done)) unknown_outputs++;
            #(SAMPLE_STEP);
        end
    end

    // Reset sequence
    initial begin
        // Clock running with reset unknown
        #(40.0 + 3 * PERIOD + 4.0);
        // Reset between edges, four cycles long
        rst_n = 1'b0;
        #(4 * PERIOD);
        // Release in the low half, then the whole search and a while after done
        #(9.0);
        rst_n = 1'b1;
        #(25 * PERIOD);
        // Second reset in mid-search, one cycle long
        #(3.0);
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(9 * PERIOD);
        // Reset pulse shorter than a clock phase
        #(5.0);
        rst_n = 1'b0;
        #(3.0);
        rst_n = 1'b1;
        #(25 * PERIOD);
        finished = 1'b1;
        #(SAMPLE_STEP);
        $display("sample points: %0d of 6 output bits, better high at %0d and low at %0d of its steps",
                 samples, ones, zeros);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // A bench that hangs ends with an error and no count
    initial begin
        #(WATCHDOG);
        $fatal(1, "cal_fsm_reset_tb: time-out at %0t", $time);
    end

endmodule
