// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

    logic clk = 1'b0;
    logic pd;
    logic force_reset, preset, ready;
    int failures = 0;
    int unknown = 0;
    int checks = 0;
    int seed = 7;

    // Reference model state
    int edges_seen = 0;

    sequencer dut (.clk(clk), .pd(pd), .force_reset(force_reset), .preset(preset), .ready(ready));

    // Track rising edges while released
    always @(posedge clk or posedge pd) begin
        if (pd) edges_seen <= 0;
        else if (edges_seen < 3) edges_seen <= edges_seen + 1;
    end

    task automatic check(string where);
        logic want_force, want_preset, want_ready;
        want_force = edges_seen < 3;
        want_preset = edges_seen == 2;
        want_ready = edges_seen >= 3;
        checks++;
        if ((^{force_reset, preset, ready}) === 1'bx) begin
            unknown++;
            $display("unknown output %s at %0t: %b%b%b", where, $time, force_reset, preset, ready);
        end else if ({force_reset, preset, ready} !== {want_force, want_preset, want_ready}) begin
            failures++;
            $display("mismatch %s at %0t: got %b%b%b, want %b%b%b", where, $time,
                     force_reset, preset, ready, want_force, want_preset, want_ready);
        end
    endtask

    // Drive one clock period with the clock low in power-down
    task automatic period();
        #995 clk = 1'b1;
        #5 check("after rising edge");
        #995 clk = 1'b0;
        #5 check("after falling edge");
    endtask

    initial begin
        // Check reset from an unknown power-up state
        pd = 1'b1;
        #5 check("reset at power-up");

        for (int burst = 0; burst < 40; burst++) begin
            int sleep_ns, wake_delay, periods;
            sleep_ns = 100 + ($urandom(seed) % 5000);
            wake_delay = $urandom(seed) % 1800;
            periods = 1 + ($urandom(seed) % 8);

            // Assert PD while the clock is low
            pd = 1'b1;
            #sleep_ns check("in power-down");
            pd = 1'b0;
            #5 check("after release");
            #wake_delay;
            repeat (periods) period();
        end

        $display("sequencer bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
