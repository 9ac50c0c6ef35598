`timescale 1ns / 1ps

module counter (
    input  logic        clk9,
    input  logic        ref_clk,
    input  logic        en,
    input  logic [3:0]  tconv,
    output logic [19:0] count,
    output logic        done,
    output logic        ovf
);

    // window timing in the ref_clk domain
    logic [10:0] ref_count;
    logic [10:0] ref_last;
    logic        window_toggle;

    always_comb begin
        if (tconv > 4'd11)
            ref_last = 11'h7ff;
        else
            ref_last = 11'((12'd1 << tconv) - 12'd1);
    end

    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) begin
            ref_count     <= '0;
            window_toggle <= 1'b0;
            done          <= 1'b0;
        end else if (ref_count >= ref_last) begin
            ref_count     <= '0;
            window_toggle <= ~window_toggle;
            done          <= 1'b1;
        end else begin
            ref_count     <= ref_count + 11'd1;
            done          <= 1'b0;
        end
    end

    // clk9 domain, five flops: toggle synchroniser, edge flop, prescaler
    logic       sync_first, sync_second, sync_third;
    logic [1:0] prescale;

    always_ff @(posedge clk9 or negedge en) begin
        if (!en) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
            sync_third  <= 1'b0;
            prescale    <= '0;
        end else begin
            sync_first  <= window_toggle;
            sync_second <= sync_first;
            sync_third  <= sync_second;
            prescale    <= prescale + 2'd1;
        end
    end

    // middle and high stages on divided clocks
    logic [3:0]  middle;
    logic [17:0] high;

    always_ff @(negedge prescale[1] or negedge en) begin
        if (!en)
            middle <= '0;
        else
            middle <= middle + 4'd1;
    end

    always_ff @(negedge middle[3] or negedge en) begin
        if (!en)
            high <= '0;
        else
            high <= high + 18'd1;
    end

    // capture once a window, half a clk9 period after the synchronised edge,
    // so that every stage of the running count has settled
    logic        capture_clock;
    logic [23:0] running;
    logic [23:0] captured, previous;

    assign capture_clock = (sync_second ^ sync_third) & ~clk9;
    assign running       = {high, middle, prescale};

    always_ff @(posedge capture_clock or negedge en) begin
        if (!en) begin
            captured <= '0;
            previous <= '0;
        end else begin
            captured <= running;
            previous <= captured;
        end
    end

    // saturating difference
    logic [23:0] difference;

    assign difference = captured - previous;
    assign ovf        = |difference[23:20];
    assign count      = ovf ? 20'hfffff : difference[19:0];

endmodule
