// Restoring divider, 36-bit numerator by 17-bit divisor, 16-bit quotient.
// A start loads the operands and the quotient bits come out MSB first, one a
// clock, so the result is ready 16 clocks later with a one-clock done pulse.
// A quotient that would not fit in 16 bits, a zero divisor included, is caught
// before the first step and returned as 0xFFFF with overflow set.

module jewelo_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [35:0] numerator,
    input  logic [16:0] divisor,
    output logic        busy,
    output logic        done,
    output logic [15:0] quotient,
    output logic        overflow
);

    logic [16:0] remainder;
    logic [16:0] divisor_held;
    logic [4:0]  steps_left;

    // the top 20 bits must stay below the divisor for a 16-bit quotient
    logic too_large;
    assign too_large = numerator[35:16] >= {3'b000, divisor};

    logic [17:0] shifted;
    logic [17:0] difference;
    assign shifted    = {remainder, quotient[15]};
    assign difference = shifted - {1'b0, divisor_held};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder    <= '0;
            divisor_held <= '0;
            steps_left   <= '0;
            quotient     <= '0;
            overflow     <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                divisor_held <= divisor;
                overflow     <= too_large;
                if (too_large) begin
                    quotient <= 16'hFFFF;
                    remainder <= '0;
                    steps_left <= '0;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    remainder  <= numerator[32:16];
                    quotient   <= numerator[15:0];
                    steps_left <= 5'd16;
                    busy       <= 1'b1;
                end
            end else if (busy) begin
                if (!difference[17]) begin
                    remainder <= difference[16:0];
                    quotient  <= {quotient[14:0], 1'b1};
                end else begin
                    remainder <= shifted[16:0];
                    quotient  <= {quotient[14:0], 1'b0};
                end
                steps_left <= steps_left - 5'd1;
                if (steps_left == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
