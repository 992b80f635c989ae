`timescale 1ns / 1ps

module seqreset;

    localparam real Vdd = 1.2;
    localparam real Vcm = 0.75 * Vdd;
    localparam real HalfPeriodNs = 50.0;
    localparam real TimeoutNs = 10000.0;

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

    logic [46:0] outputs;
    logic [46:0] unknown = '0;
    logic watching = 1'b0;

    sequencer sequencer (.*);

    olivecolumn_model column (
        .clk(clk),
        .tm(tm),
        .d(d),
        .x(x),
        .wl(wl),
        .vdd(Vdd),
        .vcm(Vcm),
        .vth(Vcm),
        .vout(vout),
        .above(above)
    );

    assign outputs = {tm, d, x, wl, count, result, result_valid, result_count, done};

    // clock, first rising edge at 5 ns
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #(HalfPeriodNs) clk = 1'b0;
            #(HalfPeriodNs);
        end
    end

    task automatic sample;
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        end
    endtask

    always @(outputs or clk) begin
        if (watching) sample();
    end

    task automatic tell(input string name, input int bits);
        if (bits > 0) $display("%s: %0d bits x or z after reset", name, bits);
    endtask

    task automatic report;
        tell("tm", $countones(unknown[46]));
        tell("d", $countones(unknown[45]));
        tell("x", $countones(unknown[44:29]));
        tell("wl", $countones(unknown[28:13]));
        tell("count", $countones(unknown[12:8]));
        tell("result", $countones(unknown[7]));
        tell("result_valid", $countones(unknown[6]));
        tell("result_count", $countones(unknown[5:1]));
        tell("done", $countones(unknown[0]));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    endtask

    // An asynchronous reset acts only on a falling edge of rst_n, so rst_n starts high and
    // falls at 1 ns; a reset that starts low would leave every register unknown.
    initial begin
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        sample();
        #18 rst_n = 1'b1;

        // idle cycles, then one run
        repeat (4) @(negedge clk);
        #20 start = 1'b1;
        @(negedge clk);
        #20 start = 1'b0;
        wait (done === 1'b1);
        repeat (2) @(negedge clk);
        #20 report();
    end

    initial begin
        #(TimeoutNs);
        $display("time-out before done");
        report();
    end

endmodule
