// Test-only copy of cal_fsm whose reset leaves done out, so done stays unknown.
module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       better,
    output logic [3:0] code,
    output logic       load,
    output logic       done
);

    logic [3:0] best;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 4'd0;
            best <= 4'd0;
            load <= 1'b1;
        end else if (!done) begin
            load <= 1'b0;
            if (better) begin
                best <= code;
            end
            if (code == 4'd15) begin
                code <= better ? code : best;
                done <= 1'b1;
            end else begin
                code <= code + 4'd1;
            end
        end
    end

endmodule
