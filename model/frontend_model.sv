// Real-number model of the clearsettle track-and-hold, one differential value per sample.
// At the sampling instant (p1e falling) the input is frozen on Cs with its kT/C noise. When p2
// rises the output leaves its reset level for the held value through a slew-limited loop with
// its closed-loop pole, a non-dominant pole and a booster doublet. The held value carries the
// static error of the output-dependent DC gain and the OTA's hold-phase noise.

`timescale 1ns / 1fs

module frontend_model #(
    parameter real BETA = 0.7,
    parameter real TAU_NS = 1.5,
    parameter real TAU_ND_NS = 0.2,
    parameter real DOUBLET_SHARE = 0.0,
    parameter real TAU_DOUBLET_NS = 10.0,
    parameter real SLEW_V_PER_NS = 0.1,
    parameter real DELAY_NS = 0.1,
    parameter real SAMPLED_NOISE_V = 0.0,
    parameter real OTA_NOISE_V = 0.0,
    parameter GAIN_TABLE = "gain_table.txt",
    parameter real STEP_NS = 0.01,
    parameter integer SEED = 1
) (
    input  logic p1e,
    input  logic p2,
    input  real  vin,
    output real  vout
);

    localparam int MAX_POINTS = 4096;

    // DC transfer of the OTA: input that holds the output at each level
    real table_vod [0:MAX_POINTS-1];
    real table_vid [0:MAX_POINTS-1];
    int  points;

    real sampled;
    real held;
    real start;
    real lagged;
    int  seed;

    // per-step decay of the non-dominant pole and of the doublet
    real lag;
    real doublet_decay;

    initial begin
        int file;
        real vod_point, vid_point;
        seed = SEED;
        lag = 1.0 - $exp(-STEP_NS / TAU_ND_NS);
        doublet_decay = $exp(-STEP_NS / TAU_DOUBLET_NS);
        points = 0;
        vout = 0.0;
        file = $fopen(GAIN_TABLE, "r");
        if (file == 0) begin
            $display("frontend_model: cannot open %s", GAIN_TABLE);
            $fatal(1);
        end
        while ($fscanf(file, "%f %f\n", vod_point, vid_point) == 2) begin
            if (points == MAX_POINTS) begin
                $display("frontend_model: %s has more than %0d points", GAIN_TABLE, MAX_POINTS);
                $fatal(1);
            end
            if (points > 0 && vod_point <= table_vod[points - 1]) begin
                $display("frontend_model: %s is not ascending in vod at point %0d", GAIN_TABLE, points);
                $fatal(1);
            end
            table_vod[points] = vod_point;
            table_vid[points] = vid_point;
            points++;
        end
        $fclose(file);
        if (points < 2) begin
            $display("frontend_model: %s holds %0d points", GAIN_TABLE, points);
            $fatal(1);
        end
    end

    // unit normal from the seeded generator, to a micro-sigma
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // OTA input that holds the output at vod, linear between table points
    function automatic real input_for(real vod);
        int i;
        if (vod <= table_vod[0] || vod >= table_vod[points - 1]) begin
            $display("frontend_model: output %g V is outside the DC sweep", vod);
            $fatal(1);
        end
        i = 1;
        while (table_vod[i] < vod)
            i++;
        return table_vid[i - 1] + (table_vid[i] - table_vid[i - 1])
            * (vod - table_vod[i - 1]) / (table_vod[i] - table_vod[i - 1]);
    endfunction

    // held value of the flip-around: v = vs - vid(v) / beta
    function automatic real settled(real vs);
        real v;
        v = vs;
        repeat (8)
            v = vs - input_for(v) / BETA;
        return v;
    endfunction

    // sampling instant
    always @(negedge p1e)
        sampled = vin + SAMPLED_NOISE_V * normal();

    // track: the output reset shorts the outputs
    always @(posedge p1e)
        vout = 0.0;

    // hold
    always @(posedge p2) begin
        real target, rate, slow;
        held = settled(sampled) + OTA_NOISE_V * normal();
        start = vout;
        lagged = 0.0;
        #(DELAY_NS);

        // the booster doublet settles the target with its own slow time constant
        slow = DOUBLET_SHARE * (held - start);
        while (p2) begin
            #(STEP_NS);
            slow *= doublet_decay;
            target = held - slow;

            // the non-dominant pole lags the error that drives the output
            lagged += (target - vout - lagged) * lag;

            // closed-loop pole; the input pair's current, and with it the rate,
            // saturates softly at the slew rate, as a differential pair's does
            rate = SLEW_V_PER_NS * $tanh(lagged / (TAU_NS * SLEW_V_PER_NS));
            vout += rate * STEP_NS;
        end
    end

endmodule
