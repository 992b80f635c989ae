`timescale 1ns / 1ps

// Real-number model of the column. The charge amplifier follows
//   vout = vcm + offset - gain * count * vdd * cu / cf,   gain = 1 / (1 + 1 / loop_gain)
// and reaches it with the settling constant tau: dvout/dt = (target - vout) / tau.
// Timing parameters are measured from clk's rising (read window) or falling (decision) edge.
module olivecolumn_model #(
    parameter real CuOverCf = 1.0 / 40.0,
    parameter real LoopGain = 2000.0,
    parameter real OffsetV = 0.0,
    parameter real TauNs = 3.0,
    parameter real ComparatorOffsetV = 0.0,
    parameter real HysteresisV = 0.0,
    parameter real EnableNs = 12.0,
    parameter real PlatesUpNs = 21.0,
    parameter real DecisionNs = 1.5,
    parameter real HoldNs = 6.0,
    parameter real EnableOffNs = 10.0,
    parameter real StepNs = 0.05
) (
    input  logic        clk,
    input  logic        tm,
    input  logic        d,
    input  logic [15:0] x,
    input  logic [15:0] wl,
    input  real         vdd,
    input  real         vcm,
    input  real         vth,
    output real         vout,
    output logic        above
);

    localparam real Gain = 1.0 / (1.0 + 1.0 / LoopGain);

    logic [15:0] weight;
    logic [4:0] count;
    logic en = 1'b0;
    logic plates = 1'b0;
    logic wen = 1'b0;
    logic test = 1'b0;
    logic [4:0] plate_count = '0;
    real target;

    olivecolumn_cells cells (
        .wen(wen),
        .wl(wl),
        .d(d),
        .x(x),
        .weight(weight),
        .count(count)
    );

    // read window
    always @(posedge clk) begin
        test <= tm;
        wen <= 1'b0;
        en <= #(EnableNs) 1'b1;
        plates <= #(PlatesUpNs) 1'b1;
    end

    // decision, hold and return to vcm
    always @(negedge clk) begin
        if (test) begin
            #(DecisionNs);
            if (above) above = vout - vth > ComparatorOffsetV - HysteresisV / 2.0;
            else above = vout - vth > ComparatorOffsetV + HysteresisV / 2.0;
        end
    end

    always @(negedge clk) begin
        plates <= #(DecisionNs + HoldNs) 1'b0;
        wen <= #(DecisionNs + HoldNs) 1'b1;
        en <= #(EnableOffNs) 1'b0;
    end

    // a plate is up while the window holds it and its row input stays high
    always @* plate_count = plates ? count : 5'd0;

    always @* begin
        if (!en) target = vcm;
        else target = vcm + OffsetV - Gain * plate_count * vdd * CuOverCf;
    end

    initial begin
        above = 1'b0;
        vout = 0.0;
        #0 vout = vcm;
        forever begin
            #(StepNs);
            vout = target + (vout - target) * $exp(-StepNs / TauNs);
        end
    end

endmodule
