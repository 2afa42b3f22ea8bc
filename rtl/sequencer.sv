// Wake sequencer

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic force_reset,
    output logic preset,
    output logic ready
);

    logic [1:0] edges;

    // Count rising edges after release
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            edges       <= 2'd0;
            force_reset <= 1'b1;
            preset      <= 1'b0;
            ready       <= 1'b0;
        end else if (!ready) begin
            edges       <= edges + 2'd1;
            preset      <= (edges == 2'd1);
            force_reset <= (edges != 2'd2);
            ready       <= (edges == 2'd2);
        end
    end

endmodule
