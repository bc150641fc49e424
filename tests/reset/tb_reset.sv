// Reset test of jewelo_logic: counts output bits that are x or z while reset is held.
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 40000.0;
    localparam int  HOLD_CYCLES = 8;
    localparam int  ACTIVE_CYCLES = 700;

    logic        clk_h = 1'b0;
    logic        rst_n = 1'b1;
    logic        dn_h;
    logic        dp_h;
    logic [1:0]  cal_sel;
    logic [16:0] win_cycles;

    logic        cal;
    logic [15:0] kf;
    logic [35:0] nf;
    logic [15:0] iest;
    logic [16:0] p_count;
    logic [16:0] n_count;
    logic        valid;
    logic        cal_busy;
    logic        fault;

    jewelo_logic dut (.*);

    logic running = 1'b0;
    always #(PERIOD / 2) if (running) clk_h = ~clk_h;

    // every output bit, 1+16+36+16+17+17+1+1+1 = 106
    logic [105:0] observed;
    assign observed = {cal, kf, nf, iest, p_count, n_count, valid, cal_busy, fault};

    int unknown_bits = 0;
    int checked_bits = 0;
    int reads = 0;

    task automatic read_outputs(string when);
        int unknown;
        unknown = 0;
        for (int k = 0; k < $bits(observed); k++)
            if (observed[k] !== 1'b0 && observed[k] !== 1'b1)
                unknown++;
        reads++;
        unknown_bits += unknown;
        checked_bits += $bits(observed);
        $display("read %0d, %s: %0d of %0d bits unknown", reads, when, unknown, $bits(observed));
    endtask

    logic  known_inputs = 1'b0;
    string inputs;

    // decisions two ups and two downs in turn, which lock and calibrate
    int decision;
    always @(negedge clk_h)
        if (known_inputs) begin
            decision++;
            dn_h <= decision[1];
            dp_h <= !decision[1];
        end

    task automatic set_inputs(bit known);
        known_inputs = known;
        inputs = known ? "inputs known" : "inputs x";
        decision = 0;
        if (known) begin
            dn_h = 1'b0;
            dp_h = 1'b1;
            cal_sel = 2'd1;
            win_cycles = 17'd256;
        end else begin
            dn_h = 1'bx;
            dp_h = 1'bx;
            cal_sel = 2'bxx;
            win_cycles = 'x;
        end
    endtask

    task automatic pass(bit known);
        set_inputs(known);

        // asserted with the clock stopped: the reset alone must set every output
        running = 1'b0;
        #1000 rst_n = 1'b0;
        #1000 read_outputs({"reset asserted, clock stopped, ", inputs});

        running = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk_h);
        #(PERIOD / 4) read_outputs({"reset held over clock edges, ", inputs});

        // released at a falling edge, then asserted between edges after some activity
        @(negedge clk_h) rst_n = 1'b1;
        repeat (ACTIVE_CYCLES) @(posedge clk_h);
        #(PERIOD / 8) rst_n = 1'b0;
        #1000 read_outputs({"reset asserted after activity, ", inputs});

        repeat (HOLD_CYCLES) @(posedge clk_h);
        #(PERIOD / 4) read_outputs({"reset held after activity, ", inputs});
        @(negedge clk_h) rst_n = 1'b1;
        running = 1'b0;
    endtask

    initial begin
        pass(1'b0);
        pass(1'b1);
        $display("unknown_bits = %0d", unknown_bits);
        $display("checked_bits = %0d", checked_bits);
        $finish;
    end

endmodule
