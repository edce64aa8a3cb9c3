// Non-overlapping clock phases for the track-and-hold.
// A counter splits each sample into 20 slots of one clk period, and every phase and its
// complement is decoded from the next slot into a flop of its own, so each output edge is a
// clock edge and each non-overlap gap is one full period. The reset is asserted at once and
// released through two flops, and while it is asserted the outputs hold the slot 0 state (track).

module phase_gen (
    input  logic clk,
    input  logic rst_n,
    output logic p1,
    output logic p1_b,
    output logic p1e,
    output logic p1e_b,
    output logic p1r,
    output logic p1r_b,
    output logic p2,
    output logic p2_b,
    output logic p2e,
    output logic p2e_b
);

    localparam int unsigned SLOTS = 20;

    // last high slot of each phase, p1 group from slot 0
    localparam int unsigned P1_LAST = 8;
    localparam int unsigned P1E_LAST = 7;
    localparam int unsigned P1R_LAST = 9;
    localparam int unsigned P2_FIRST = 10;
    localparam int unsigned P2_LAST = 18;
    localparam int unsigned P2E_LAST = 17;

    // reset synchroniser
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};
    end

    assign rst_sync_n = rst_pipe[1];

    // slot counter
    logic [4:0] slot;
    logic [4:0] slot_next;

    assign slot_next = (slot == 5'(SLOTS - 1)) ? 5'd0 : slot + 5'd1;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) slot <= 5'd0;
        else             slot <= slot_next;
    end

    // decode of the next slot
    logic p1_next, p1e_next, p1r_next, p2_next, p2e_next;

    assign p1_next  = slot_next <= 5'(P1_LAST);
    assign p1e_next = slot_next <= 5'(P1E_LAST);
    assign p1r_next = slot_next <= 5'(P1R_LAST);
    assign p2_next  = (slot_next >= 5'(P2_FIRST)) && (slot_next <= 5'(P2_LAST));
    assign p2e_next = (slot_next >= 5'(P2_FIRST)) && (slot_next <= 5'(P2E_LAST));

    // output flops, one for each phase and one for each complement
    logic p1_q, p1_b_q, p1e_q, p1e_b_q, p1r_q, p1r_b_q;
    logic p2_q, p2_b_q, p2e_q, p2e_b_q;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            p1_q    <= 1'b1;
            p1_b_q  <= 1'b0;
            p1e_q   <= 1'b1;
            p1e_b_q <= 1'b0;
            p1r_q   <= 1'b1;
            p1r_b_q <= 1'b0;
            p2_q    <= 1'b0;
            p2_b_q  <= 1'b1;
            p2e_q   <= 1'b0;
            p2e_b_q <= 1'b1;
        end else begin
            p1_q    <= p1_next;
            p1_b_q  <= !p1_next;
            p1e_q   <= p1e_next;
            p1e_b_q <= !p1e_next;
            p1r_q   <= p1r_next;
            p1r_b_q <= !p1r_next;
            p2_q    <= p2_next;
            p2_b_q  <= !p2_next;
            p2e_q   <= p2e_next;
            p2e_b_q <= !p2e_next;
        end
    end

    assign p1    = p1_q;
    assign p1_b  = p1_b_q;
    assign p1e   = p1e_q;
    assign p1e_b = p1e_b_q;
    assign p1r   = p1r_q;
    assign p1r_b = p1r_b_q;
    assign p2    = p2_q;
    assign p2_b  = p2_b_q;
    assign p2e   = p2e_q;
    assign p2e_b = p2e_b_q;

endmodule
