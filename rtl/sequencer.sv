// Wake sequencer and gain select

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [1:0] gain,
    output logic       force_reset,
    output logic       preset,
    output logic       ready,
    output logic       enable_b,
    output logic       enable_c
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

    // Select the sampling groups at each rising edge
    // The rising edge comes a few ns ahead of q1, so a new gain applies from the sample phase
    // that starts there. Power-down selects gain 4.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            enable_b <= 1'b1;
            enable_c <= 1'b1;
        end else begin
            enable_b <= !gain[1];
            enable_c <= gain == 2'b00;
        end
    end

endmodule
