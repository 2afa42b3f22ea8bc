// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

    logic clk = 1'b0;
    logic pd;
    logic [1:0] gain = 2'b00;
    logic force_reset, preset, ready, enable_b, enable_c;
    int failures = 0;
    int unknown = 0;
    int checks = 0;
    int gain_changes = 0;
    int seed = 7;

    // Reference model state
    int edges_seen = 0;
    int selected_gain = 4;

    // Record edge times for the enable monitor
    realtime last_rise = -1.0e9;
    realtime last_pd = -1.0e9;

    // An enable may move only this long after a rising edge or PD, which covers the netlist's unit delay
    localparam realtime settle = 2.0;

    // No GAIN change lands closer than this to a clock edge, so that the RTL and the netlist sample alike
    localparam int guard_ps = 2000;

    sequencer dut (
        .clk(clk), .pd(pd), .gain(gain), .force_reset(force_reset), .preset(preset),
        .ready(ready), .enable_b(enable_b), .enable_c(enable_c)
    );

    // Track rising edges while released
    always @(posedge clk or posedge pd) begin
        if (pd) edges_seen <= 0;
        else if (edges_seen < 3) edges_seen <= edges_seen + 1;
    end

    // Take the gain at each rising edge, gain 4 in power-down
    always @(posedge clk or posedge pd) begin
        if (pd) selected_gain <= 4;
        else selected_gain <= gain == 2'b00 ? 4 : gain == 2'b01 ? 2 : 1;
    end

    // Flag an enable that moves away from a rising edge or PD
    always @(enable_b or enable_c) begin
        if ($realtime - last_rise > settle && $realtime - last_pd > settle) begin
            failures++;
            $display("enable moved at %0t, %0.3f ns after the last rising edge: %b%b", $time,
                     $realtime - last_rise, enable_b, enable_c);
        end
    end

    task automatic check(string where);
        logic want_force, want_preset, want_ready, want_b, want_c;
        want_force = edges_seen < 3;
        want_preset = edges_seen == 2;
        want_ready = edges_seen >= 3;
        want_b = selected_gain >= 2;
        want_c = selected_gain == 4;
        checks++;
        if ((^{force_reset, preset, ready, enable_b, enable_c}) === 1'bx) begin
            unknown++;
            $display("unknown output %s at %0t: %b%b%b %b%b", where, $time,
                     force_reset, preset, ready, enable_b, enable_c);
        end else if ({force_reset, preset, ready, enable_b, enable_c}
                     !== {want_force, want_preset, want_ready, want_b, want_c}) begin
            failures++;
            $display("mismatch %s at %0t: got %b%b%b %b%b, want %b%b%b %b%b (gain %0d)", where, $time,
                     force_reset, preset, ready, enable_b, enable_c,
                     want_force, want_preset, want_ready, want_b, want_c, selected_gain);
        end
    endtask

    // Pick a GAIN change time in ps from the start of a period, often close to an edge
    function automatic int change_time(int rise_ps, int fall_ps, int end_ps);
        int near;
        near = guard_ps + $urandom(seed) % 18000;
        case ($urandom(seed) % 5)
            0: return rise_ps - near;
            1: return rise_ps + near;
            2: return fall_ps - near;
            3: return fall_ps + guard_ps + $urandom(seed) % (end_ps - fall_ps - guard_ps);
            default: begin
                int at;
                do at = $urandom(seed) % end_ps;
                while ((at > rise_ps - guard_ps && at < rise_ps + guard_ps)
                       || (at > fall_ps - guard_ps && at < fall_ps + guard_ps));
                return at;
            end
        endcase
    endfunction

    // Drive one clock period with the clock low in power-down, and maybe move GAIN within it
    task automatic period();
        int at_ps;
        logic [1:0] next;
        at_ps = -1;
        if ($urandom(seed) % 4 != 0) begin
            at_ps = change_time(995000, 1995000, 2000000);
            next = $urandom(seed);
        end
        fork
            begin
                #995 last_rise = $realtime;
                clk = 1'b1;
                #5 check("after rising edge");
                #995 clk = 1'b0;
                #5 check("after falling edge");
            end
            if (at_ps >= 0) begin
                #(at_ps / 1000.0) gain = next;
                gain_changes++;
            end
        join
    endtask

    // Assert PD while the clock is low
    task automatic power_down();
        last_pd = $realtime;
        pd = 1'b1;
    endtask

    initial begin
        // Check reset from an unknown power-up state
        $display("sequencer bench: reset at power-up");
        gain = $urandom(seed);
        power_down();
        #5 check("reset at power-up");

        $display("sequencer bench: 40 power-down bursts");
        for (int burst = 0; burst < 40; burst++) begin
            int sleep_ns, wake_delay, periods;
            sleep_ns = 100 + ($urandom(seed) % 5000);
            wake_delay = $urandom(seed) % 1800;
            periods = 1 + ($urandom(seed) % 8);

            // Move GAIN in power-down and again before the first edge
            power_down();
            #(sleep_ns / 2) gain = $urandom(seed);
            #(sleep_ns - sleep_ns / 2) check("in power-down");
            pd = 1'b0;
            #5 check("after release");
            #(wake_delay / 2) gain = $urandom(seed);
            #(wake_delay - wake_delay / 2);
            repeat (periods) period();

            if (burst % 10 == 9)
                $display("sequencer bench: burst %0d, %0d checks, %0d failures, %0d unknown",
                         burst + 1, checks, failures, unknown);
        end

        // Run long after one last release
        $display("sequencer bench: 200 periods running");
        power_down();
        #1000 check("in power-down");
        pd = 1'b0;
        #5 check("after release");
        repeat (200) period();

        $display("sequencer bench: %0d checks, %0d gain changes", checks, gain_changes);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
