`timescale 1ns / 1ps

module model_ramp;

    // model parameters and the tester's thresholds, written by scripts/model_bench.py
    `include "model_params.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic above;
    logic tm, d, result, result_valid, done;
    logic [15:0] x, wl;
    logic [4:0] count, result_count;
    logic [4:0] first = '0;
    logic [4:0] last = 5'd16;
    real vout;
    real vth = Vcm;
    int cycle = 0;

    sequencer sequencer (.*);

    olivecolumn_model #(
        .CuOverCf(CuOverCf),
        .LoopGain(LoopGain),
        .OffsetV(OffsetV),
        .TauNs(TauNs),
        .ComparatorOffsetV(ComparatorOffsetV),
        .HysteresisV(HysteresisV),
        .EnableNs(EnableNs),
        .PlatesUpNs(PlatesUpNs),
        .HoldNs(HoldNs),
        .EnableOffNs(EnableOffNs)
    ) column (
        .clk(clk),
        .tm(tm),
        .d(d),
        .x(x),
        .wl(wl),
        .vdd(Vdd),
        .vcm(Vcm),
        .vth(vth),
        .vout(vout),
        .above(above)
    );

    // clock as in the transistor bench: first rising edge at 5 ns
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50 cycle++;
        end
    end

    // the tester sets each count's threshold as its read window opens
    always @(posedge clk) vth = threshold(count);

    always @(posedge clk) begin
        #49 $display("level %0d %0d %.6f", cycle, count, vout);
    end

    always @(negedge clk) begin
        if (result_valid) $display("bit %0d %0d", result_count, result);
    end

    initial begin
        #1 rst_n = 1'b0;
        #19 rst_n = 1'b1;
        #10 start = 1'b1;
        wait (done);
        #200 $finish;
    end

endmodule
