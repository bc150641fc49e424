// Lock detector for a loop that has just been closed, one decision a clock.
// It ignores the first two decisions, waits until both a p and an n decision
// have been seen, and pulses locked with the 8th decision after that, or
// timeout with decision number `limit` if lock has not come by then. Both
// pulses are combinational, so the caller changes state on that same edge.

module jewelo_lock (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        up,
    input  logic        down,
    input  logic [12:0] limit,
    output logic        locked,
    output logic        timeout
);

    logic [12:0] decisions;
    logic        seen_up;
    logic        seen_down;
    logic [3:0]  settle;
    logic        done;

    logic [12:0] decisions_next;
    logic        both_seen;
    assign decisions_next = decisions + 13'd1;
    assign both_seen      = seen_up && seen_down;

    assign locked  = !done && both_seen && settle == 4'd7;
    assign timeout = !done && !locked && decisions_next >= limit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= '0;
            seen_up   <= 1'b0;
            seen_down <= 1'b0;
            settle    <= '0;
            done      <= 1'b0;
        end else if (restart) begin
            decisions <= '0;
            seen_up   <= 1'b0;
            seen_down <= 1'b0;
            settle    <= '0;
            done      <= 1'b0;
        end else if (!done) begin
            decisions <= decisions_next;

            // decisions 1 and 2 may still come from the other load
            if (decisions >= 13'd2) begin
                if (up)
                    seen_up <= 1'b1;
                if (down)
                    seen_down <= 1'b1;
            end

            if (both_seen)
                settle <= settle + 4'd1;

            if (locked || timeout)
                done <= 1'b1;
        end
    end

endmodule
