`timescale 1ns / 1ps

// weight latches and the count of matching products
module olivecolumn_cells (
    input  logic        wen,
    input  logic [15:0] wl,
    input  logic        d,
    input  logic [15:0] x,
    output logic [15:0] weight,
    output logic [4:0]  count
);

    // a word line acts only inside the write window, as the gated word-line drivers do
    always_latch begin
        for (int row = 0; row < 16; row++) begin
            if (wl[row] && wen) weight[row] = d;
        end
    end

    always_comb begin
        count = '0;
        for (int row = 0; row < 16; row++) count += {4'd0, weight[row] & x[row]};
    end

endmodule
