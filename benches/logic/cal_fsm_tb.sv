// Self-checking bench of cal_fsm with a behavioural detector, sample-and-hold and comparator.
`timescale 1ns / 1ps

module cal_fsm_tb;

    localparam real HALF_PERIOD = 12.5;
    localparam int  DONE_LIMIT = 20;
    localparam int  KEPT_CYCLES = 6;
    localparam real SETTLE = 1.0;
    localparam real WATCHDOG = 1.0e6;
    localparam int  THRESHOLD = 6000;
    localparam int  NO_ANSWER = -1;

    logic       clk = 1'b0;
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

    // 40 MHz clock
    always #(HALF_PERIOD) clk = ~clk;

    // Readings and net threshold, in microvolts, so that equal values compare exactly
    int reading [0:15];
    int threshold;
    int hold;

    // Detector, sample-and-hold and comparator
    // The comparator strobes on the falling edge; a win moves the hold onto the reading, and the
    // latch keeps better for the next rising edge. In reset the hold tracks code 0's reading.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold   <= reading[0];
            better <= 1'b0;
        end else if (reading[code] > hold + threshold) begin
            hold   <= reading[code];
            better <= 1'b1;
        end else begin
            better <= 1'b0;
        end
    end

    int    failures = 0;
    int    case_failures;
    string case_name;
    int    seed = 1;

    task automatic fail(input string what);
        failures++;
        case_failures++;
        $display("FAIL %s: %s", case_name, what);
    endtask

    // Reference walk over the table
    function automatic int reference_code(input int net_threshold);
        int held = reading[0];
        int kept = 0;
        for (int c = 1; c <= 15; c++) begin
            if (reading[c] > held + net_threshold) begin
                held = reading[c];
                kept = c;
            end
        end
        return kept;
    endfunction

    task automatic check_reset_state(input string when);
        if (code !== 4'd0 || load !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: code %b, load %b, done %b where reset gives 0000, 1, 0",
                           when, code, load, done));
    endtask

    // Reset asserted between edges, for two rising edges
    // Called SETTLE after a rising edge; returns SETTLE after one.
    task automatic enter_reset();
        #(6.0);
        rst_n = 1'b0;
        #(SETTLE);
        check_reset_state("at reset");
        repeat (2) begin
            @(posedge clk);
            #(SETTLE);
            check_reset_state("in reset");
        end
    endtask

    // Release 3 ns after a rising edge, a whole cycle before the first edge of the search
    task automatic leave_reset();
        #(2.0);
        rst_n = 1'b1;
        @(negedge clk);
        check_reset_state("after release");
    endtask

    // Search followed edge by edge
    // Stops after `edges` rising edges or at done; done_edge is the edge at which done rose, 0 if none.
    task automatic follow(input int edges, output int done_edge);
        int next = 1;
        done_edge = 0;
        for (int k = 1; k <= edges; k++) begin
            @(posedge clk);
            #(SETTLE);
            if (load !== 1'b0)
                fail($sformatf("load %b at edge %0d after release", load, k));
            if (done === 1'b1) begin
                done_edge = k;
                if (next != 16)
                    fail($sformatf("done at edge %0d before code %0d was applied", k, next));
                return;
            end
            if (done !== 1'b0)
                fail($sformatf("done %b at edge %0d", done, k));
            else if (next > 15)
                fail($sformatf("code %0d applied at edge %0d after code 15", code, k));
            else if (code !== 4'(next))
                fail($sformatf("code %0d at edge %0d where code %0d is next", code, k, next));
            next++;
        end
    endtask

    // Kept code held after done, at both edges
    task automatic check_kept(input logic [3:0] kept);
        repeat (KEPT_CYCLES) begin
            @(negedge clk);
            #(SETTLE);
            if (code !== kept || done !== 1'b1 || load !== 1'b0)
                fail($sformatf("after done: code %b, done %b, load %b where code %0d was kept",
                               code, done, load, kept));
            @(posedge clk);
            #(SETTLE);
            if (code !== kept || done !== 1'b1 || load !== 1'b0)
                fail($sformatf("after done: code %b, done %b, load %b where code %0d was kept",
                               code, done, load, kept));
        end
    endtask

    // One case: an aborted search, a second reset, then the whole search
    // `answer` is the table's kept code worked out by hand, or NO_ANSWER for random tables.
    task automatic run_case(input string name, input int net_threshold, input int answer,
                            input int abort_edge);
        int         expected;
        int         done_edge;
        logic [3:0] kept;
        case_name     = name;
        case_failures = 0;
        threshold     = net_threshold;
        expected      = reference_code(net_threshold);
        if (answer != NO_ANSWER && expected != answer)
            fail($sformatf("reference walk keeps code %0d where the table keeps code %0d",
                           expected, answer));
        // Search cut short by a reset
        enter_reset();
        leave_reset();
        follow(abort_edge, done_edge);
        // Whole search
        enter_reset();
        leave_reset();
        follow(DONE_LIMIT, done_edge);
        kept = code;
        if (done_edge == 0) begin
            fail($sformatf("done still low %0d edges after release", DONE_LIMIT));
        end else begin
            if (kept !== 4'(expected))
                fail($sformatf("machine keeps code %0d where the reference keeps code %0d",
                               kept, expected));
            check_kept(kept);
        end
        $display("case %-22s threshold %0d uV, reset at edge %0d, reference %0d, kept %0d, done at edge %0d, %s",
                 name, net_threshold, abort_edge, expected, kept, done_edge,
                 case_failures == 0 ? "pass" : "FAIL");
        $write("     readings in uV:");
        for (int c = 0; c <= 15; c++) $write(" %0d", reading[c]);
        $write("\n");
    endtask

    // Random tables
    // Uniform readings over 450 to 550 mV, or a walk in steps of -8 to +12 mV.
    task automatic random_table(input bit walk);
        for (int c = 0; c <= 15; c++) begin
            if (!walk)
                reading[c] = 450000 + int'($unsigned($random(seed)) % 100001);
            else if (c == 0)
                reading[c] = 500000;
            else
                reading[c] = reading[c - 1] - 8000 + int'($unsigned($random(seed)) % 20001);
        end
    endtask

    initial begin
        // Interior maximum at code 10: code 9 reads exactly the threshold above code 8
        for (int c = 0; c <= 15; c++) reading[c] = 1000 * (600 - 2 * (c - 10) * (c - 10));
        run_case("interior", THRESHOLD, 10, 7);

        // Rising to code 15
        for (int c = 0; c <= 15; c++) reading[c] = 1000 * (400 + 10 * c);
        run_case("top", THRESHOLD, 15, 12);

        // Rising to code 14, code 15 loses
        for (int c = 0; c <= 14; c++) reading[c] = 1000 * (400 + 10 * c);
        reading[15] = 300000;
        run_case("peak_at_14", THRESHOLD, 14, 15);

        // Flat
        for (int c = 0; c <= 15; c++) reading[c] = 500000;
        run_case("flat", THRESHOLD, 0, 3);

        // Flat with no threshold
        run_case("flat_zero_threshold", 0, 0, 16);

        // Monotone falling
        for (int c = 0; c <= 15; c++) reading[c] = 1000 * (600 - 8 * c);
        run_case("falling", THRESHOLD, 0, 1);

        // Negative threshold on a flat table: every code wins
        for (int c = 0; c <= 15; c++) reading[c] = 500000;
        run_case("flat_negative", -THRESHOLD, 15, 9);

        // Negative threshold, 4 mV falling steps: the hold walks down to code 15
        for (int c = 0; c <= 15; c++) reading[c] = 1000 * (500 - 4 * c);
        run_case("walk_down", -THRESHOLD, 15, 5);

        // Negative threshold, the walk stops at code 6
        // Code 3 falls too far, code 4 wins from code 2, code 5 reads exactly the threshold below code 4.
        reading = '{500000, 496000, 492000, 470000, 487000, 481000, 482000, 400000,
                    400000, 400000, 400000, 400000, 400000, 400000, 400000, 400000};
        run_case("walk_down_partial", -THRESHOLD, 6, 17);

        // Readings exactly at and 1 uV beyond the threshold
        reading = '{500000, 506000, 506001, 512001, 512002, 518002, 500000, 518002,
                    500000, 518002, 500000, 518002, 500000, 518002, 500000, 518002};
        run_case("threshold_boundary", THRESHOLD, 4, 2);

        // Fixed-seed random tables
        random_table(1'b0);
        run_case("random_uniform_1", THRESHOLD, NO_ANSWER, 4);
        random_table(1'b0);
        run_case("random_uniform_2", THRESHOLD, NO_ANSWER, 11);
        random_table(1'b1);
        run_case("random_walk_1", THRESHOLD, NO_ANSWER, 14);
        random_table(1'b1);
        run_case("random_walk_2", THRESHOLD, NO_ANSWER, 8);
        random_table(1'b1);
        run_case("random_walk_negative_1", -THRESHOLD, NO_ANSWER, 6);
        random_table(1'b1);
        run_case("random_walk_negative_2", -THRESHOLD, NO_ANSWER, 13);

        $display("failures = %0d", failures);
        $finish(0);
    end

    // A bench that hangs ends with an error and no count
    initial begin
        #(WATCHDOG);
        $fatal(1, "cal_fsm_tb: time-out at %0t", $time);
    end

endmodule
