// Reset test of the phase generator: no output may be unknown once reset has been applied
`timescale 1ns / 1ps

module phase_gen_reset_tb;

    localparam real PERIOD = 2.5;
    localparam int SLOTS = 20;
    localparam int REPORT_LIMIT = 40;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic p1, p1_b, p1e, p1e_b, p1r, p1r_b, p2, p2_b, p2e, p2e_b;

    logic armed = 1'b0;
    int unknown_outputs = 0;
    int checks = 0;

    phase_gen dut (
        .clk, .rst_n,
        .p1, .p1_b, .p1e, .p1e_b, .p1r, .p1r_b, .p2, .p2_b, .p2e, .p2e_b
    );

    always #(PERIOD / 2) clk = ~clk;

    // Check on both clock edges
    // Each output is sampled just before and just after every edge, so a value that is
    // unknown for a part of a period is still seen.
    task automatic check_outputs(input string where);
        logic [9:0] outputs;
        outputs = {p1, p1_b, p1e, p1e_b, p1r, p1r_b, p2, p2_b, p2e, p2e_b};
        checks++;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("UNKNOWN %.3f ns %s: p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b p2e p2e_b = %b",
                             $realtime, where, outputs);
            end
        end
    endtask

    always @(clk) begin
        if (armed) begin
            #0.05 check_outputs(clk ? "after rising edge" : "after falling edge");
            #(PERIOD / 2 - 0.1) check_outputs("before next edge");
        end
    end

    // Reset while outputs are already known
    // Reset pulses are placed at fixed offsets through the sample, some shorter than a
    // period and some released close to an edge, so the synchroniser sees every case.
    localparam int PULSES = 8;
    int  wait_slots[PULSES];
    real pulse_ns[PULSES];

    initial begin
        wait_slots[0] = 3;  pulse_ns[0] = 0.6;
        wait_slots[1] = 9;  pulse_ns[1] = 1.2;
        wait_slots[2] = 10; pulse_ns[2] = 2.5;
        wait_slots[3] = 19; pulse_ns[3] = 7.3;
        wait_slots[4] = 0;  pulse_ns[4] = 0.3;
        wait_slots[5] = 14; pulse_ns[5] = 12.6;
        wait_slots[6] = 7;  pulse_ns[6] = 1.9;
        wait_slots[7] = 18; pulse_ns[7] = 40.1;
    end

    initial begin
        // unknown reset input and flops for a few cycles
        repeat (3) @(posedge clk);

        // reset applied with the clock running
        #0.4 rst_n = 1'b0;
        #0.1 armed = 1'b1;
        repeat (4) @(posedge clk);
        #(PERIOD / 2) rst_n = 1'b1;
        repeat (3 * SLOTS) @(posedge clk);

        for (int pulse = 0; pulse < PULSES; pulse++) begin
            repeat (wait_slots[pulse]) @(posedge clk);
            #(0.3 * (pulse % 3 + 1)) rst_n = 1'b0;
            #(pulse_ns[pulse]) rst_n = 1'b1;
            repeat (2 * SLOTS + pulse) @(posedge clk);
        end

        armed = 1'b0;
        $display("phase_gen_reset_tb: %0d checks of 10 outputs", checks);
        $display("phase_gen_reset_tb: unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
