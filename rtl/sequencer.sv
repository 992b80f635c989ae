`timescale 1ns / 1ps

// Every register acts on clk's falling edge. The column samples tm on the rising edge and opens
// its write window after the decision that follows the falling edge, so outputs launched there
// are settled for both, and above still holds the decision of the read before.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        above,
    input  logic [4:0]  first,
    input  logic [4:0]  last,
    output logic        tm,
    output logic        d,
    output logic [15:0] x,
    output logic [15:0] wl,
    output logic [4:0]  count,
    output logic        result,
    output logic        result_valid,
    output logic [4:0]  result_count,
    output logic        done
);

    localparam int Rows = 16;

    typedef enum logic [2:0] {
        Idle,
        Clear,
        Ramp,
        Drain,
        Finished
    } state_t;

    state_t state;
    logic [4:0] last_count;
    logic pending;

    function automatic logic [Rows-1:0] thermometer(input logic [4:0] ones);
        logic [Rows-1:0] pattern;
        for (int row = 0; row < Rows; row++) pattern[row] = row < ones;
        return pattern;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Idle;
            last_count <= '0;
            pending <= 1'b0;
            tm <= 1'b0;
            d <= 1'b0;
            x <= '0;
            wl <= '0;
            count <= '0;
            result <= 1'b0;
            result_valid <= 1'b0;
            result_count <= '0;
            done <= 1'b0;
        end else begin
            result_valid <= 1'b0;

            case (state)
                // clear every cell while the dummy read follows
                Idle: if (start) begin
                    state <= Clear;
                    tm <= 1'b1;
                    d <= 1'b0;
                    wl <= '1;
                    count <= first > 5'(Rows) ? 5'(Rows) : first;
                    last_count <= last;
                    pending <= 1'b0;
                    done <= 1'b0;
                end

                // the first count's pattern; rows go high for every read from here on
                Clear: begin
                    state <= Ramp;
                    d <= 1'b1;
                    wl <= thermometer(count);
                    x <= '1;
                end

                // the bit of count - 1 is held on above while count is being read
                Ramp: begin
                    pending <= 1'b1;
                    if (pending) begin
                        result <= above;
                        result_valid <= 1'b1;
                        result_count <= count - 5'd1;
                    end
                    if (count >= last_count || count == 5'(Rows)) begin
                        state <= Drain;
                        tm <= 1'b0;
                        wl <= '0;
                    end else begin
                        count <= count + 5'd1;
                        wl <= thermometer(count + 5'd1);
                    end
                end

                Drain: begin
                    state <= Finished;
                    result <= above;
                    result_valid <= 1'b1;
                    result_count <= count;
                    x <= '0;
                    d <= 1'b0;
                    done <= 1'b1;
                end

                Finished: if (!start) state <= Idle;

                default: state <= Idle;
            endcase
        end
    end

endmodule
