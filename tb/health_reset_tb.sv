// =============================================================================
// health_reset_tb.sv  Known outputs of the health test from reset on
// =============================================================================

`timescale 1ns/1ps

module health_reset_tb;

    localparam real PERIOD = 100.0;

    logic clk = 1'b0;
    logic rst_n;
    logic raw_bit = 1'bx;
    logic alarm;

    integer samples = 0;
    integer unknown = 0;
    integer cycles, seed, index;

    health_test dut (.clk, .rst_n, .raw_bit, .alarm);

    always #(PERIOD / 2) clk = ~clk;

    task automatic look();
        samples++;
        if ($isunknown(alarm)) begin
            unknown++;
            if (unknown <= 10)
                $display("health_reset_tb: unknown alarm %b at %0t", alarm, $time);
        end
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "health_reset_tb: +cycles=COUNT needed");
        seed = 7;

        // Reset from power-up with the input unknown, held across clock edges.
        // rst_n starts unknown, because a variable that is 0 from its declaration
        // gives no falling edge and the asynchronous reset would never run.
        rst_n = 1'b0;
        #1 look();
        repeat (3) begin
            @(posedge clk);
            #1 look();
        end

        // Known input before the release, then a seeded stream
        @(negedge clk);
        raw_bit = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #1 look();
        for (index = 0; index < cycles; index++) begin
            @(negedge clk);
            raw_bit = $urandom(seed) % 2;
            seed = seed + 1;
            #1 look();
        end

        // Second reset in mid-cycle, with the alarm in any state
        #(PERIOD / 8) rst_n = 1'b0;
        #1 look();
        if (alarm !== 1'b0) begin
            unknown++;
            $display("health_reset_tb: alarm %b during reset", alarm);
        end

        $display("health_reset_tb: result unknown_outputs %0d samples %0d", unknown, samples);
        $finish(0);
    end

endmodule
