// =============================================================================
// health_tb.sv  Self-checking bench of the health test
// =============================================================================

`timescale 1ns/1ps

module health_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       model_rst_n;
    logic       dut_rst_n;
    logic [2:0] sel;
    logic       model_bit;
    logic       forced_bit = 1'b0;
    logic       use_model = 1'b0;
    logic       raw_bit;
    logic       alarm;

    integer rct_cutoff, apt_cutoff, apt_window;
    integer healthy_cycles, code;
    integer failures = 0;
    integer cases = 0;

    texalo_model model (.clk, .rst_n(model_rst_n), .sel, .raw_bit(model_bit));

    assign raw_bit = use_model ? model_bit : forced_bit;

    health_test dut (.clk, .rst_n(dut_rst_n), .raw_bit, .alarm);

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Patterns
    // -------------------------------------------------------------------------

    typedef enum {STUCK, SPREAD, FIRST_MINORITY, ALTERNATE} shape_t;

    // SPREAD places minority samples evenly, so that runs stay far below the
    // repetition cutoff and every window holds exactly `minority` of them.
    function automatic logic pattern(shape_t shape, logic majority, integer minority,
                                     integer index);
        integer place;
        place = index % apt_window;
        case (shape)
            STUCK:     return majority;
            ALTERNATE: return index % 2 == 0 ? majority : !majority;
            SPREAD:    return ((place + 1) * minority) % apt_window < minority ? !majority
                                                                                : majority;
            default:   return index == 0 ? !majority
                                         : pattern(SPREAD, majority, minority, index);
        endcase
    endfunction

    // Adaptive proportion test as the standard writes it, on the pattern alone
    function automatic integer expected_apt(shape_t shape, logic majority, integer minority,
                                            integer length);
        integer start, offset, count;
        logic   first;
        for (start = 0; start < length; start += apt_window) begin
            first = pattern(shape, majority, minority, start);
            count = 1;
            for (offset = 1; offset < apt_window && start + offset < length; offset++) begin
                if (pattern(shape, majority, minority, start + offset) == first)
                    count++;
                if (count >= apt_cutoff)
                    return start + offset + 1;
            end
        end
        return 0;
    endfunction

    // -------------------------------------------------------------------------
    // Drive and judge
    // -------------------------------------------------------------------------

    // Release lands just ahead of a falling edge, where drive sets the first sample.
    task automatic reset_dut();
        @(posedge clk);
        #(PERIOD / 4);
        dut_rst_n = 1'b0;
        #(PERIOD / 5);
        dut_rst_n = 1'b1;
    endtask

    // Returns the sample count at which the alarm rose, or 0 for none.
    task automatic drive(shape_t shape, logic majority, integer minority, integer length,
                         output integer alarm_at);
        integer index;
        alarm_at = 0;
        use_model = 1'b0;
        for (index = 0; index < length && alarm_at == 0; index++) begin
            @(negedge clk);
            forced_bit = pattern(shape, majority, minority, index);
            @(posedge clk);
            #1;
            if (alarm === 1'b1)
                alarm_at = index + 1;
        end
    endtask

    task automatic judge(string name, bit passed, string detail);
        cases++;
        if (passed) begin
            $display("health_tb: case %s pass %s", name, detail);
        end else begin
            failures++;
            $display("health_tb: case %s FAIL %s", name, detail);
        end
    endtask

    // The expected sample must also fall in [earliest, latest], so that a case
    // whose pattern misses its purpose fails instead of passing vacuously.
    task automatic exact_case(string name, shape_t shape, logic majority, integer minority,
                              integer length, integer expected, integer earliest,
                              integer latest);
        integer alarm_at;
        reset_dut();
        drive(shape, majority, minority, length, alarm_at);
        judge(name, alarm_at == expected && expected >= earliest && expected <= latest,
              $sformatf("alarm_at %0d expected %0d in %0d to %0d", alarm_at, expected,
                        earliest, latest));
    endtask

    // -------------------------------------------------------------------------
    // Healthy model stream
    // -------------------------------------------------------------------------

    task automatic healthy_case(string name, integer cycles);
        integer index, ones, run, longest, alarm_at;
        logic   last;
        reset_dut();
        use_model = 1'b1;
        ones = 0;
        run = 0;
        longest = 0;
        alarm_at = 0;
        last = 1'b0;
        for (index = 0; index < cycles; index++) begin
            @(posedge clk);
            if (raw_bit === last && index > 0) begin
                run++;
            end else begin
                run = 1;
                last = raw_bit;
            end
            if (run > longest)
                longest = run;
            if (raw_bit === 1'b1)
                ones++;
            #1;
            if ($isunknown(raw_bit) || $isunknown(alarm)) begin
                judge(name, 0, $sformatf("unknown bit or alarm at sample %0d", index + 1));
                return;
            end
            if (alarm === 1'b1 && alarm_at == 0)
                alarm_at = index + 1;
        end
        $display("health_tb: stream %s samples %0d ones %0d longest_run %0d", name, cycles,
                 ones, longest);
        judge(name, alarm_at == 0, $sformatf("alarm_at %0d expected 0", alarm_at));
    endtask

    // A stream that sticks after healthy bits must alarm within the cutoff.
    task automatic stuck_after_model(string name, logic value);
        integer alarm_at, alarm_before;
        reset_dut();
        use_model = 1'b1;
        repeat (5000) @(posedge clk);
        #1;
        alarm_before = alarm;
        drive(STUCK, value, 0, rct_cutoff + 1, alarm_at);
        judge(name, alarm_before === 0 && alarm_at >= 1 && alarm_at <= rct_cutoff,
              $sformatf("alarm_at %0d within %0d", alarm_at, rct_cutoff));
    endtask

    // A balanced stream after the alarm must leave it asserted.
    task automatic alarm_sticky(string name);
        integer alarm_at, index, dropped;
        reset_dut();
        drive(STUCK, 1'b1, 0, rct_cutoff, alarm_at);
        dropped = 0;
        for (index = 0; index < 2 * apt_window; index++) begin
            @(negedge clk);
            forced_bit = pattern(ALTERNATE, 1'b0, 0, index);
            @(posedge clk);
            #1;
            if (alarm !== 1'b1 && dropped == 0)
                dropped = index + 1;
        end
        judge(name, alarm_at == rct_cutoff && dropped == 0,
              $sformatf("alarm_at %0d dropped_at %0d", alarm_at, dropped));
    endtask

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    task automatic reset_clears(string name);
        integer alarm_at, raised, cleared;
        reset_dut();
        drive(STUCK, 1'b0, 0, rct_cutoff, alarm_at);
        raised = alarm;

        // Asynchronous clear, away from any clock edge
        @(posedge clk);
        #(PERIOD / 4);
        dut_rst_n = 1'b0;
        #1;
        cleared = alarm;
        #(PERIOD / 5 - 1);
        dut_rst_n = 1'b1;

        // Counters must restart too: one run short of the cutoff, twice
        drive(STUCK, 1'b0, 0, rct_cutoff - 1, alarm_at);
        reset_dut();
        drive(STUCK, 1'b0, 0, rct_cutoff - 1, alarm_at);
        judge(name, raised === 1 && cleared === 0 && alarm_at == 0 && alarm === 1'b0,
              $sformatf("raised %0d cleared %0d alarm_at %0d", raised, cleared, alarm_at));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        integer below, at, beyond, windows;

        rct_cutoff = dut.RCT_CUTOFF;
        apt_cutoff = dut.APT_CUTOFF;
        apt_window = dut.APT_WINDOW;
        if (!$value$plusargs("healthy_cycles=%d", healthy_cycles))
            $fatal(1, "health_tb: +healthy_cycles=COUNT needed");
        if (!$value$plusargs("sel=%d", code) || code < 0 || code > 7)
            $fatal(1, "health_tb: +sel=CODE from 0 to 7 needed");
        sel = code[2:0];
        $display("health_tb: cutoffs rct %0d apt %0d window %0d", rct_cutoff, apt_cutoff,
                 apt_window);

        // Model runs free from here on; only the health test is reset
        model_rst_n = 1'b0;
        dut_rst_n   = 1'b0;
        #(PERIOD / 5);
        model_rst_n = 1'b1;

        healthy_case("healthy_model", healthy_cycles);

        exact_case("stuck_zero", STUCK, 1'b0, 0, 2 * rct_cutoff, rct_cutoff,
                   rct_cutoff, rct_cutoff);
        exact_case("stuck_one",  STUCK, 1'b1, 0, 2 * rct_cutoff, rct_cutoff,
                   rct_cutoff, rct_cutoff);
        stuck_after_model("model_then_stuck_zero", 1'b0);
        stuck_after_model("model_then_stuck_one",  1'b1);

        // Minority counts that leave the window's first value at C - 1, C and beyond
        below   = apt_window - apt_cutoff + 1;
        at      = apt_window - apt_cutoff;
        beyond  = (apt_window - apt_cutoff) / 2;
        windows = 4 * apt_window;
        exact_case("apt_biased_one", SPREAD, 1'b1, beyond, windows,
                   expected_apt(SPREAD, 1'b1, beyond, windows), apt_cutoff, apt_window);
        exact_case("apt_biased_zero", SPREAD, 1'b0, beyond, windows,
                   expected_apt(SPREAD, 1'b0, beyond, windows), apt_cutoff, apt_window);
        exact_case("apt_at_cutoff", SPREAD, 1'b1, at, windows,
                   expected_apt(SPREAD, 1'b1, at, windows), apt_cutoff, apt_window);
        exact_case("apt_below_cutoff", SPREAD, 1'b0, below, windows,
                   expected_apt(SPREAD, 1'b0, below, windows), 0, 0);
        exact_case("apt_first_minority", FIRST_MINORITY, 1'b1, beyond, windows,
                   expected_apt(FIRST_MINORITY, 1'b1, beyond, windows),
                   apt_window + apt_cutoff, 2 * apt_window);

        alarm_sticky("alarm_sticky");
        reset_clears("reset_clears");

        $display("health_tb: result failures %0d cases %0d", failures, cases);
        $finish(0);
    end

endmodule
