// Testbench of the front-end model: a coherent sine record or one stopped full-scale hold

`timescale 1ns / 1fs

module frontend_model_tb;

    `include "frontend_params.svh"

    localparam real SLOT_NS = 2.5;
    localparam real SAMPLE_NS = 20 * SLOT_NS;

    // the next stage samples 0.2 ns before p2e falls, at the end of slot 17
    localparam real READ_NS = 8 * SLOT_NS - 0.2;

    logic p1e = 1'b1;
    logic p2 = 1'b0;
    real  vin = 0.0;
    real  vout;

    frontend_model #(
        .BETA(BETA), .TAU_NS(TAU_NS), .TAU_ND_NS(TAU_ND_NS),
        .DOUBLET_SHARE(DOUBLET_SHARE), .TAU_DOUBLET_NS(TAU_DOUBLET_NS),
        .SLEW_V_PER_NS(SLEW_V_PER_NS), .DELAY_NS(DELAY_NS),
        .SAMPLED_NOISE_V(SAMPLED_NOISE_V), .OTA_NOISE_V(OTA_NOISE_V),
        .GAIN_TABLE(GAIN_TABLE), .SEED(SEED)
    ) dut (.p1e(p1e), .p2(p2), .vin(vin), .vout(vout));

    string mode, path;
    int    file;

    // one sample: track to the end of slot 7, gap, hold from slot 10
    task automatic track_and_sample(input real level);
        p1e = 1'b1;
        #(8 * SLOT_NS - 0.01);
        vin = level;
        #0.01;
        p1e = 1'b0;
        #(2 * SLOT_NS);
        p2 = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path)) begin
            $display("frontend_model_tb: give +mode=sine|step and +out=FILE");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("frontend_model_tb: cannot write %s", path);
            $fatal(1);
        end

        if (mode == "sine") begin
            int samples, cycles;
            real amplitude, frequency_ghz;
            if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
                    || !$value$plusargs("amplitude=%f", amplitude)) begin
                $display("frontend_model_tb: sine needs +samples, +cycles and +amplitude");
                $fatal(1);
            end
            frequency_ghz = cycles / (samples * SAMPLE_NS);
            $fdisplay(file, "# held samples of a %0d-cycle sine over %0d samples, %.6f V peak", cycles, samples, amplitude);
            for (int n = 0; n < samples; n++) begin
                track_and_sample(amplitude * $sin(2.0 * 3.14159265358979323846 * frequency_ghz
                    * (n * SAMPLE_NS + 8 * SLOT_NS)));
                #(READ_NS);
                $fdisplay(file, "%.12e", vout);
                #(9 * SLOT_NS - READ_NS);
                p2 = 1'b0;
                #(SLOT_NS);
            end
        end else if (mode == "step") begin
            real level, hold_ns, start;
            if (!$value$plusargs("level=%f", level) || !$value$plusargs("hold=%f", hold_ns)) begin
                $display("frontend_model_tb: step needs +level and +hold");
                $fatal(1);
            end
            // the hold runs on with p2 high, as the stopped clock leaves it
            $fdisplay(file, "time vod");
            track_and_sample(level);
            start = $realtime;
            while ($realtime < start + hold_ns) begin
                $fdisplay(file, "%.6e %.12e", ($realtime - start) * 1e-9, vout);
                #0.01;
            end
        end else begin
            $display("frontend_model_tb: unknown mode %s", mode);
            $fatal(1);
        end

        $fclose(file);
        $display("frontend_model_tb: done");
        $finish;
    end

endmodule
