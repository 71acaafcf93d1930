// Trim sequencer of renfold-sense

module trim_sequencer #(
    parameter int VOTES = 5,
    parameter int SETTLE = 20
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       run,
    input  logic [3:0] q,
    output logic       trm,
    output logic [3:0] tc0,
    output logic [3:0] tc1,
    output logic [3:0] tc2,
    output logic [3:0] tc3,
    output logic       done,
    output logic [3:0] fuse0,
    output logic [3:0] fuse1,
    output logic [3:0] fuse2,
    output logic [3:0] fuse3
);

    localparam logic [3:0] MID = 4'b1000;
    localparam int MAJORITY = (VOTES + 1) / 2;
    localparam int COUNT_MAX = (VOTES > SETTLE) ? VOTES : SETTLE;
    localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);
    localparam int ONES_BITS = $clog2(VOTES + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, SEARCHING, FINISHED} state_t;

    // Check the parameters at elaboration
    if (VOTES < 1 || VOTES % 2 == 0) begin : g_votes_odd
        $error("VOTES must be a positive odd number");
    end
    if (SETTLE < 0) begin : g_settle_positive
        $error("SETTLE must not be negative");
    end

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [3:0] mask;
    logic [3:0] code [4];
    logic [ONES_BITS-1:0] ones [4];

    // Decide each amplifier's trial bit on the last vote
    logic last_vote;
    logic [3:0] keep;
    logic [3:0] decided [4];

    assign last_vote = (count == COUNT_BITS'(VOTES - 1));

    always_comb begin
        for (int amp = 0; amp < 4; amp++) begin
            keep[amp] = (ones[amp] + ONES_BITS'(q[amp])) >= ONES_BITS'(MAJORITY);
            decided[amp] = keep[amp] ? code[amp] : (code[amp] & ~mask);
        end
    end

    // Step one firing per falling edge
    // q of the firing at the rising edge is read half a cycle later, and tc changes only while
    // clk is low, so the next rising edge fires on the code set here.
    logic begin_search, abandon;
    assign begin_search = run && state == IDLE;
    assign abandon = !run && (state == SETTLING || state == SEARCHING);

    always_ff @(negedge clk) begin
        if (rst || begin_search || abandon) begin
            if (rst || abandon) state <= IDLE;
            else if (SETTLE == 0) state <= SEARCHING;
            else state <= SETTLING;
            trm <= !rst && begin_search;
            done <= 1'b0;
            count <= '0;
            mask <= MID;
            for (int amp = 0; amp < 4; amp++) begin
                code[amp] <= MID;
                ones[amp] <= '0;
            end
        end else begin
            case (state)
                SETTLING: begin
                    if (count == COUNT_BITS'(SETTLE - 1)) begin
                        state <= SEARCHING;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCHING: begin
                    if (last_vote) begin
                        count <= '0;
                        mask <= mask >> 1;
                        for (int amp = 0; amp < 4; amp++) begin
                            code[amp] <= decided[amp] | (mask >> 1);
                            ones[amp] <= '0;
                        end
                        if (mask[0]) begin
                            state <= FINISHED;
                            trm <= 1'b0;
                            done <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                        for (int amp = 0; amp < 4; amp++) ones[amp] <= ones[amp] + ONES_BITS'(q[amp]);
                    end
                end

                FINISHED: begin
                    if (!run) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Drive the trim pins and the codes to fuse
    assign tc0 = code[0];
    assign tc1 = code[1];
    assign tc2 = code[2];
    assign tc3 = code[3];
    assign fuse0 = done ? code[0] : 4'b0000;
    assign fuse1 = done ? code[1] : 4'b0000;
    assign fuse2 = done ? code[2] : 4'b0000;
    assign fuse3 = done ? code[3] : 4'b0000;

endmodule
