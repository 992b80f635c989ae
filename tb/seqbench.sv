`timescale 1ns / 1ps

module seqbench;

    localparam int Rows = 16;
    localparam real Vdd = 1.2;
    localparam real Vcm = 0.75 * Vdd;
    localparam real OffsetV = 5e-3;
    localparam real HysteresisV = 2e-3;
    localparam real StepV = Vdd / 40.0;
    localparam real HalfPeriodNs = 50.0;
    localparam real RowSetupNs = 2.0;
    localparam real RowHoldNs = 5.0;
    localparam real TesterNs = 20.0;
    localparam real TimeoutNs = 20000.0;

    // Steps count the falling edges from the one that samples start. Step 0 clears the cells and
    // its high half is the dummy read; step 1 + k - first writes the pattern of count k and reads it;
    // the bit of count k is presented two steps later, so the bit of the last count and done come
    // at step 3 + last - first.
    localparam int FirstRead = 1;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic above;
    logic tm, d, result, result_valid, done;
    logic [15:0] x, wl;
    logic [4:0] count, result_count;
    logic [4:0] first = '0;
    logic [4:0] last = 5'(Rows);
    real vout;
    real vth = Vcm;

    int failures = 0;
    int run_number = 0;
    int polarity = 0;
    realtime x_changed = 0.0;
    realtime tm_changed = 0.0;

    sequencer sequencer (.*);

    olivecolumn_model #(
        .OffsetV(OffsetV),
        .HysteresisV(HysteresisV)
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

    // clock, first rising edge at 5 ns
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #(HalfPeriodNs) clk = 1'b0;
            #(HalfPeriodNs);
        end
    end

    function automatic logic [Rows-1:0] thermometer(input int ones);
        logic [Rows-1:0] pattern;
        for (int row = 0; row < Rows; row++) pattern[row] = row < ones;
        return pattern;
    endfunction

    // the first run expects 1 on even counts, the second on odd counts
    function automatic logic expected_bit(input int k);
        return (k + polarity) % 2 == 0;
    endfunction

    function automatic real threshold(input int k);
        real level;
        level = Vcm + OffsetV - k * StepV;
        return expected_bit(k) ? level - StepV / 2.0 : level + StepV / 2.0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("%0.1f ns, run %0d: %s", $realtime, run_number, what);
    endtask

    task automatic report;
        $display("failures = %0d", failures);
        $finish;
    endtask

    // pin monitors
    always @(x) x_changed = $realtime;
    always @(tm) tm_changed = $realtime;

    always @(d) begin
        if (column.wen && wl != '0) fail($sformatf("d moved to %b while word lines %h were high in the write window", d, wl));
    end

    task automatic run(input int run_polarity, input int run_first, input int run_last);
        int seen[Rows+1];
        int next_count;
        int k;
        int last_read, first_result, done_step, last_step;
        realtime rise;
        logic expect_valid;

        run_number++;
        polarity = run_polarity;
        first = 5'(run_first);
        last = 5'(run_last);
        last_read = FirstRead + run_last - run_first;
        first_result = FirstRead + 2;
        done_step = first_result + run_last - run_first;
        last_step = done_step + 2;
        next_count = run_first;
        rise = 0.0;
        foreach (seen[n]) seen[n] = 0;

        @(negedge clk);
        #(TesterNs) start = 1'b1;
        @(negedge clk);

        for (int step = 0; step <= last_step; step++) begin
            if (step > 0) @(negedge clk);

            // row input hold after the read that ended at this edge
            #(RowHoldNs);
            if (step - 1 >= FirstRead && step - 1 <= last_read && x_changed > rise - RowSetupNs)
                fail($sformatf("row inputs moved within %0.1f ns after the read of count %0d ended", RowHoldNs, step - 1 - FirstRead + run_first));

            // The threshold moves well after the comparator has decided on the read that has just
            // ended, and settles long before the next read window.
            #(TesterNs - RowHoldNs);
            if (step == 0) start = 1'b0;
            vth = threshold(int'(count));

            // returned bits and done
            expect_valid = step >= first_result && step <= done_step;
            if (result_valid !== expect_valid)
                fail($sformatf("result_valid is %b at step %0d", result_valid, step));
            if (result_valid === 1'b1) begin
                if (result_count !== 5'(next_count))
                    fail($sformatf("result for count %0d where count %0d was due", result_count, next_count));
                if (!$isunknown(result_count) && result_count <= 5'(Rows)) begin
                    seen[result_count]++;
                    if (result !== expected_bit(int'(result_count)))
                        fail($sformatf("count %0d returned %b, expected %b", result_count, result, expected_bit(int'(result_count))));
                end
                next_count = int'(result_count) + 1;
            end
            if (done !== (step >= done_step))
                fail($sformatf("done is %b at step %0d", done, step));

            // pattern, row inputs and tm as the read window opens
            #(HalfPeriodNs - TesterNs);
            rise = $realtime;
            #1;
            if (step == 0 && column.weight !== '0)
                fail($sformatf("the clear left %h in the cells", column.weight));
            if (step >= FirstRead && step <= last_read) begin
                k = step - FirstRead + run_first;
                if (count !== 5'(k))
                    fail($sformatf("count is %0d during the read of count %0d", count, k));
                if (column.weight !== thermometer(k))
                    fail($sformatf("count %0d: the cells hold %h, expected %h", k, column.weight, thermometer(k)));
                if (x !== '1)
                    fail($sformatf("row inputs are %h during the read of count %0d", x, k));
                if (x_changed > rise - RowSetupNs)
                    fail($sformatf("row inputs moved within %0.1f ns before the read of count %0d", RowSetupNs, k));
                if (tm !== 1'b1 || tm_changed >= rise)
                    fail($sformatf("tm is not settled high before the read of count %0d", k));
            end
            if (step > last_read && column.weight !== thermometer(run_last))
                fail($sformatf("the cells changed to %h after the last write", column.weight));
        end

        foreach (seen[n]) begin
            if (seen[n] != (n >= run_first && n <= run_last))
                fail($sformatf("count %0d was returned %0d times", n, seen[n]));
        end
    endtask

    // reset, two whole runs of opposite threshold polarity, each started after done, then a part
    // of the ramp and a single count
    initial begin
        #1 rst_n = 1'b0;
        #19 rst_n = 1'b1;
        run(0, 0, Rows);
        run(1, 0, Rows);
        run(0, 9, Rows);
        run(1, 0, 0);
        report();
    end

    initial begin
        #(TimeoutNs);
        fail("time-out before the tester finished");
        report();
    end

endmodule
