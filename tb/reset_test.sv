// Reset test of the trim sequencer
`timescale 1ns / 1ps

module reset_test;

    localparam int VOTES = 5;
    localparam int SETTLE = 20;

    logic clk = 1'b0;
    logic rst, run;
    logic [3:0] q;
    logic trm, done;
    logic [3:0] tc0, tc1, tc2, tc3, fuse0, fuse1, fuse2, fuse3;
    logic [33:0] outputs;
    logic [33:0] unknown = '0;
    int checks = 0;
    int cycles;

    trim_sequencer #(.VOTES(VOTES), .SETTLE(SETTLE)) dut (.*);

    assign outputs = {trm, done, tc0, tc1, tc2, tc3, fuse0, fuse1, fuse2, fuse3};

    always #5 clk = ~clk;

    // Collect every output bit that is x or z
    task automatic check(string when);
        logic [33:0] now;
        now = '0;
        for (int i = 0; i < $bits(outputs); i++) now[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
        unknown |= now;
        checks++;
        $display("%s: outputs %b, %0d unknown", when, outputs, $countones(now));
    endtask

    task automatic pulse_reset(int edges);
        @(posedge clk) rst <= 1'b1;
        repeat (edges) @(negedge clk);
        @(posedge clk) rst <= 1'b0;
        #1 check("after reset");
    endtask

    initial begin
        // Reset from power-up with q and run unknown
        rst = 1'bx;
        run = 1'bx;
        q = 4'bx;
        repeat (2) @(negedge clk);
        run = 1'b0;
        pulse_reset(2);
        repeat (3) @(negedge clk);
        #1 check("idle with q unknown");

        // Reset with run held high
        run = 1'b1;
        pulse_reset(1);
        @(negedge clk);
        #1 check("first cycle of a search");

        // Reset in the middle of a search on unknown firings
        repeat (SETTLE + 2 * VOTES) @(negedge clk);
        run = 1'b0;
        pulse_reset(1);

        // A search on a macro that always answers 1 must start and end on code 15
        q = 4'b1111;
        @(posedge clk) run <= 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < SETTLE + 4 * VOTES + 4) begin
            @(negedge clk);
            #1 cycles++;
        end
        if (done !== 1'b1 || {fuse0, fuse1, fuse2, fuse3} !== 16'hffff) begin
            $display("error: the search did not run after reset (done %b, fuses %h %h %h %h)",
                     done, fuse0, fuse1, fuse2, fuse3);
            $fatal(1);
        end
        check("after a search");

        $display("%0d checks of the outputs", checks);
        $display("unknown output bits after reset: %0d", $countones(unknown));
        $finish;
    end

endmodule
