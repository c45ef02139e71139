// =============================================================================
// health_test.sv  Online health test of the raw bit stream
// =============================================================================

// Cutoffs come from python/texalo/health_cutoffs.py at the design min-entropy.
module health_test #(
    parameter int RCT_CUTOFF = 268,
    parameter int APT_CUTOFF = 984,
    parameter int APT_WINDOW = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic raw_bit,
    output logic alarm
);

    localparam int RCT_WIDTH   = $clog2(RCT_CUTOFF + 1);
    localparam int APT_WIDTH   = $clog2(APT_WINDOW + 1);
    localparam int INDEX_WIDTH = $clog2(APT_WINDOW);

    initial begin
        if (RCT_CUTOFF < 2 || APT_CUTOFF < 2 || APT_CUTOFF > APT_WINDOW || APT_WINDOW < 2)
            $fatal(1, "health_test: cutoffs %0d and %0d do not fit a window of %0d",
                   RCT_CUTOFF, APT_CUTOFF, APT_WINDOW);
    end

    // -------------------------------------------------------------------------
    // Repetition count test
    // -------------------------------------------------------------------------

    logic                 rct_started;
    logic                 rct_value;
    logic [RCT_WIDTH-1:0] rct_count;
    logic                 rct_repeat;
    logic                 rct_hit;

    assign rct_repeat = rct_started && raw_bit == rct_value;
    assign rct_hit    = rct_repeat && rct_count >= RCT_WIDTH'(RCT_CUTOFF - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rct_started <= 1'b0;
            rct_value   <= 1'b0;
            rct_count   <= '0;
        end else if (!rct_repeat) begin
            rct_started <= 1'b1;
            rct_value   <= raw_bit;
            rct_count   <= RCT_WIDTH'(1);
        end else if (rct_count < RCT_WIDTH'(RCT_CUTOFF)) begin
            rct_count   <= rct_count + 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Adaptive proportion test
    // -------------------------------------------------------------------------

    // B counts the window's first sample too, as the standard defines it.
    logic [INDEX_WIDTH-1:0] apt_index;
    logic                   apt_value;
    logic [APT_WIDTH-1:0]   apt_count;
    logic                   apt_first;
    logic                   apt_match;
    logic                   apt_hit;

    assign apt_first = apt_index == '0;
    assign apt_match = !apt_first && raw_bit == apt_value;
    assign apt_hit   = apt_match && apt_count >= APT_WIDTH'(APT_CUTOFF - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            apt_index <= '0;
            apt_value <= 1'b0;
            apt_count <= '0;
        end else begin
            apt_index <= apt_index == INDEX_WIDTH'(APT_WINDOW - 1) ? '0 : apt_index + 1'b1;
            if (apt_first) begin
                apt_value <= raw_bit;
                apt_count <= APT_WIDTH'(1);
            end else if (apt_match) begin
                apt_count <= apt_count + 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sticky alarm
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            alarm <= 1'b0;
        else if (rct_hit || apt_hit)
            alarm <= 1'b1;
    end

endmodule
