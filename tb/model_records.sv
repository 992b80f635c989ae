`timescale 1ns / 1ps

module model_records;

    // model parameters from a model bench run, written by scripts/model_bench.py
    `include "model_params.svh"

    logic clk = 1'b0;
    logic tm = 1'b0;
    logic d = 1'b0;
    logic [15:0] x = '0;
    logic [15:0] wl = '0;
    logic above;
    real vdd = Vdd;
    real vcm = Vcm;
    real vout;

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
        .EnableOffNs(EnableOffNs),
        .StepNs(0.25)
    ) column (
        .clk(clk),
        .tm(tm),
        .d(d),
        .x(x),
        .wl(wl),
        .vdd(vdd),
        .vcm(vcm),
        .vth(vcm),
        .vout(vout),
        .above(above)
    );

    int cases = 0;
    int wrong = 0;
    real worst = 0.0;

    // one write inside the window of a cycle whose read is idle
    task automatic write(input logic [15:0] rows, input logic bit_value);
        clk = 1'b1;
        #50 clk = 1'b0;
        #12 d = bit_value;
        wl = rows;
        #30 wl = '0;
        #8;
    endtask

    task automatic read(input logic [15:0] inputs, output real level);
        #0 x = inputs;
        clk = 1'b1;
        #49 level = vout;
        #1 clk = 1'b0;
        #6 x = '0;
        #44;
    endtask

    task automatic check(input logic [15:0] weights, input logic [15:0] inputs, output real level);
        real error;
        int count;
        logic [15:0] products;
        write(~weights, 1'b0);
        write(weights, 1'b1);
        read(inputs, level);
        // icarus 13 counted only the inputs' ones of $countones(weights & inputs) here
        products = weights & inputs;
        count = $countones(products);
        error = (vcm + OffsetV - level) / (vdd / 40.0) - count;
        if (error < 0) error = -error;
        if (error > worst) worst = error;
        if (error >= 0.5) wrong++;
        cases++;
    endtask

    task automatic report(input string name);
        $display("%s_cases = %0d", name, cases);
        $display("%s_wrong_counts = %0d", name, wrong);
        $display("%s_worst_error_count = %.6f", name, worst);
        cases = 0;
        wrong = 0;
        worst = 0.0;
    endtask

    int unsigned seed = 1;
    int pairs = 100000;
    real level;

    initial begin
        // every weight pattern with every row input high
        if ($test$plusargs("patterns")) begin
            for (int pattern = 0; pattern < 65536; pattern++) check(pattern[15:0], 16'hffff, level);
            report("patterns");
        end

        // seeded random weights and row inputs
        if ($test$plusargs("random")) begin
            void'($value$plusargs("seed=%d", seed));
            void'($value$plusargs("pairs=%d", pairs));
            for (int k = 0; k < pairs; k++) check($random(seed), $random(seed), level);
            report("random");
        end

        // supply swept from 1.08 to 1.32 V, counts 0 to 16 read with thermometer inputs
        if ($test$plusargs("supply")) begin
            for (int millivolts = 1080; millivolts <= 1320; millivolts += 20) begin
                real sum_count, sum_level, sum_product, sum_square, slope, intercept, deviation, largest;
                real levels [17];
                vdd = millivolts / 1000.0;
                vcm = 0.75 * vdd;
                sum_count = 0; sum_level = 0; sum_product = 0; sum_square = 0;
                for (int count = 0; count <= 16; count++) begin
                    check(16'hffff, 16'hffff >> (16 - count), levels[count]);
                end
                for (int count = 0; count <= 16; count++) begin
                    sum_count += count;
                    sum_level += levels[count];
                    sum_product += count * levels[count];
                    sum_square += count * count;
                end
                slope = (17 * sum_product - sum_count * sum_level) / (17 * sum_square - sum_count * sum_count);
                intercept = (sum_level - slope * sum_count) / 17;
                largest = 0;
                for (int count = 0; count <= 16; count++) begin
                    deviation = (levels[count] - intercept - slope * count) / slope;
                    if (deviation < 0) deviation = -deviation;
                    if (deviation > largest) largest = deviation;
                end
                $display("supply %.2f V: step %.4f mV, %.5f of vdd/40, inl %.5f count", vdd, -slope * 1e3,
                         -slope / (vdd / 40.0), largest);
            end
            report("supply");
        end
        $finish;
    end

endmodule
