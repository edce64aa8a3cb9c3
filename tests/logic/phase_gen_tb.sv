// Self-checking testbench of the phase generator
`timescale 1ns / 1ps

module phase_gen_tb;

    localparam real PERIOD = 2.5;
    localparam int SLOTS = 20;
    localparam int SAMPLES = 6;
    localparam int REPORT_LIMIT = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic p1, p1_b, p1e, p1e_b, p1r, p1r_b, p2, p2_b, p2e, p2e_b;

    int failures = 0;

    phase_gen dut (
        .clk, .rst_n,
        .p1, .p1_b, .p1e, .p1e_b, .p1r, .p1r_b, .p2, .p2_b, .p2e, .p2e_b
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT) $display("FAIL %.3f ns: %s", $realtime, message);
    endtask

    // expected phase values, order p1 p1e p1r p2 p2e
    function automatic logic [4:0] expected_phases(input int slot);
        return {slot <= 8, slot <= 7, slot <= 9,
                slot >= 10 && slot <= 18, slot >= 10 && slot <= 17};
    endfunction

    function automatic logic [4:0] phases();
        return {p1, p1e, p1r, p2, p2e};
    endfunction

    function automatic logic [4:0] complements();
        return {p1_b, p1e_b, p1r_b, p2_b, p2e_b};
    endfunction

    task automatic check_state(input logic [4:0] expected, input string where);
        if (phases() !== expected)
            fail($sformatf("%s: p1 p1e p1r p2 p2e = %b, expected %b", where, phases(), expected));
        if (complements() !== ~expected)
            fail($sformatf("%s: complements = %b, expected %b", where, complements(), ~expected));
    endtask

    // Edge log
    // Every edge of every phase is stamped so that widths, gaps and order can be checked in time.
    // The outputs change only at clock edges, so every time is a whole number of periods.
    localparam int EDGES = 64;
    real rise_p1[$], fall_p1[$], rise_p1e[$], fall_p1e[$], rise_p1r[$], fall_p1r[$];
    real rise_p2[$], fall_p2[$], rise_p2e[$], fall_p2e[$];
    logic logging = 1'b0;
    real first_slot_start;

    always @(posedge p1)  if (logging) rise_p1.push_back($realtime);
    always @(negedge p1)  if (logging) fall_p1.push_back($realtime);
    always @(posedge p1e) if (logging) rise_p1e.push_back($realtime);
    always @(negedge p1e) if (logging) fall_p1e.push_back($realtime);
    always @(posedge p1r) if (logging) rise_p1r.push_back($realtime);
    always @(negedge p1r) if (logging) fall_p1r.push_back($realtime);
    always @(posedge p2)  if (logging) rise_p2.push_back($realtime);
    always @(negedge p2)  if (logging) fall_p2.push_back($realtime);
    always @(posedge p2e) if (logging) rise_p2e.push_back($realtime);
    always @(negedge p2e) if (logging) fall_p2e.push_back($realtime);

    // complements move with their phases
    always @(p1, p1_b, p1e, p1e_b, p1r, p1r_b, p2, p2_b, p2e, p2e_b) begin
        #0.1;
        if (logging && complements() !== ~phases())
            fail($sformatf("complements %b against phases %b", complements(), phases()));
    end

    function automatic bit near(input real value, input real target);
        return value > target - 0.01 && value < target + 0.01;
    endfunction

    task automatic check_time(input string name, input real value, input real target);
        if (!near(value, target))
            fail($sformatf("%s = %.3f ns, expected %.3f ns", name, value, target));
    endtask

    // Slot-by-slot check
    // The clock edge that releases the second synchroniser flop starts slot 0, so the
    // outputs are checked half a period after each edge against the slot it opened.
    task automatic run_samples(input int samples, input string label);
        for (int edge_count = 1; edge_count <= 2; edge_count++) begin
            @(posedge clk);
            first_slot_start = $realtime;
            #(PERIOD / 2);
            check_state(expected_phases(0), $sformatf("%s, synchroniser edge %0d", label, edge_count));
        end
        for (int step = 1; step < samples * SLOTS; step++) begin
            @(posedge clk);
            #(PERIOD / 2);
            check_state(expected_phases(step % SLOTS),
                        $sformatf("%s, sample %0d slot %0d", label, step / SLOTS, step % SLOTS));
        end
    endtask

    // Timing check
    task automatic check_timing();
        real p1_start, p2_start;

        if (rise_p1.size() < SAMPLES - 1 || fall_p1.size() < SAMPLES || rise_p2.size() < SAMPLES
                || fall_p2.size() < SAMPLES || fall_p1e.size() < SAMPLES || fall_p1r.size() < SAMPLES
                || fall_p2e.size() < SAMPLES || rise_p2e.size() < SAMPLES
                || rise_p1e.size() < SAMPLES - 1 || rise_p1r.size() < SAMPLES - 1) begin
            fail($sformatf("too few edges: p1 %0d/%0d p2 %0d/%0d", rise_p1.size(), fall_p1.size(),
                           rise_p2.size(), fall_p2.size()));
        end else begin
            for (int sample = 0; sample < SAMPLES; sample++) begin
                // p1 group opens together at slot 0
                p1_start = (sample == 0) ? first_slot_start : rise_p1[sample - 1];
                if (sample > 0) begin
                    check_time($sformatf("sample %0d p1e rise - p1 rise", sample),
                               rise_p1e[sample - 1] - p1_start, 0.0);
                    check_time($sformatf("sample %0d p1r rise - p1 rise", sample),
                               rise_p1r[sample - 1] - p1_start, 0.0);
                    check_time($sformatf("sample %0d p1 rise - p2 fall", sample),
                               p1_start - fall_p2[sample - 1], PERIOD);
                    check_time($sformatf("sample %0d sample period", sample),
                               p1_start - ((sample == 1) ? first_slot_start : rise_p1[sample - 2]),
                               SLOTS * PERIOD);
                end

                // widths
                check_time($sformatf("sample %0d p1 width", sample), fall_p1[sample] - p1_start, 9 * PERIOD);
                check_time($sformatf("sample %0d p1e width", sample), fall_p1e[sample] - p1_start, 8 * PERIOD);
                check_time($sformatf("sample %0d p1r width", sample), fall_p1r[sample] - p1_start, 10 * PERIOD);
                p2_start = rise_p2[sample];
                check_time($sformatf("sample %0d p2 width", sample), fall_p2[sample] - p2_start, 9 * PERIOD);
                check_time($sformatf("sample %0d p2e width", sample), fall_p2e[sample] - p2_start, 8 * PERIOD);
                check_time($sformatf("sample %0d p2e rise - p2 rise", sample), rise_p2e[sample] - p2_start, 0.0);

                // order and gaps
                check_time($sformatf("sample %0d p1e fall lead on p1", sample),
                           fall_p1[sample] - fall_p1e[sample], PERIOD);
                check_time($sformatf("sample %0d p2 rise - p1 fall", sample),
                           p2_start - fall_p1[sample], PERIOD);
                check_time($sformatf("sample %0d p1r fall - p2 rise", sample),
                           fall_p1r[sample] - p2_start, 0.0);
                check_time($sformatf("sample %0d p2e fall lead on p2", sample),
                           fall_p2[sample] - fall_p2e[sample], PERIOD);
            end
        end
    endtask

    // Overlap watch
    always @(p1, p2, p1e, p2e) begin
        #0.1;
        if (logging && p1 === 1'b1 && p2 === 1'b1) fail("p1 and p2 overlap");
        if (logging && p1e === 1'b1 && p2 === 1'b1) fail("p1e and p2 overlap");
        if (logging && p1 === 1'b1 && p2e === 1'b1) fail("p1 and p2e overlap");
    end

    initial begin
        // reset with the clock running
        repeat (4) @(posedge clk);
        #0.3;
        check_state(expected_phases(0), "reset");

        // release between edges, then run
        @(negedge clk);
        rst_n = 1'b1;
        logging = 1'b1;
        run_samples(SAMPLES + 1, "first run");
        logging = 1'b0;
        check_timing();
        $display("phase_gen_tb: %0d rising and %0d falling p1 edges logged", rise_p1.size(), fall_p1.size());

        // reset asserted in slot 13, with p2 high, must act before the next clock edge
        @(posedge clk);
        wait (p2 === 1'b1);
        repeat (3) @(posedge clk);
        #0.4;
        rst_n = 1'b0;
        #0.2;
        check_state(expected_phases(0), "reset asserted in hold");
        repeat (5) begin
            @(posedge clk);
            #(PERIOD / 2);
            check_state(expected_phases(0), "reset held in hold");
        end

        // release close after an edge
        @(posedge clk);
        #0.2;
        rst_n = 1'b1;
        run_samples(2, "second run");

        $display("phase_gen_tb: failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(PERIOD * SLOTS * (SAMPLES + 8) * 1.0);
        $display("phase_gen_tb: watchdog expired");
        $finish;
    end

endmodule
