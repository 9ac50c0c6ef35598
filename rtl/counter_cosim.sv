`timescale 1ns / 1ps

// d_cosim maps a node list onto a vector from its left index, and Verilator
// reorders scalar ports, so the wrapper has one ascending vector each way
module counter_cosim (
    input  logic [0:6]  in,
    output logic [0:21] out
);

    logic [19:0] count;
    logic        done, ovf;

    counter counter (
        .clk9   (in[0]),
        .ref_clk(in[1]),
        .en     (in[2]),
        .tconv  ({in[6], in[5], in[4], in[3]}),
        .count  (count),
        .done   (done),
        .ovf    (ovf)
    );

    always_comb begin
        for (int bit_index = 0; bit_index < 20; bit_index++)
            out[bit_index] = count[bit_index];
        out[20] = done;
        out[21] = ovf;
    end

    // count log for the bench post: one line at the end of every done pulse,
    // by which time the window's count has settled
    integer log_file;

    initial log_file = $fopen("counts.txt", "w");

    always @(negedge done) begin
        if (!$isunknown({count, ovf})) begin
            $fwrite(log_file, "%0.3f %0d %0d\n", $realtime, count, ovf);
            $fflush(log_file);
        end
    end

endmodule
