// ngspice d_cosim wrapper around jewelo_logic, with the figures the loop bench reads.
`timescale 1ns / 1ps

module jewelo_cosim (
    input  logic clk_h,
    input  logic rst_n,
    input  logic dn_h,
    input  logic dp_h,
    output logic cal,
    output logic valid,
    output logic cal_busy,
    output logic fault,
    output logic window
);

    logic [1:0]  cal_sel;
    logic [16:0] win_cycles;
    logic [15:0] kf;
    logic [35:0] nf;
    logic [15:0] iest;
    logic [16:0] p_count;
    logic [16:0] n_count;

    // pins set from sim_args, with the sign-off setting as default
    initial begin
        int value;
        cal_sel = 2'd1;
        win_cycles = 17'd256;
        if ($value$plusargs("cal_sel=%d", value))
            cal_sel = value[1:0];
        if ($value$plusargs("win_cycles=%d", value))
            win_cycles = value[16:0];
    end

    jewelo_logic logic_core (.*);

    // first window only: high from the clk_h edge that starts it to the edge
    // that takes its last decision, M periods, so the bench averages over it
    logic first_window_done;

    always_ff @(posedge clk_h or negedge rst_n) begin
        if (!rst_n)
            first_window_done <= 1'b0;
        else if (logic_core.window_end)
            first_window_done <= 1'b1;
    end

    assign window = logic_core.measuring && !first_window_done;

    // figures, each printed once
    bit kf_reported = 0;
    bit window_reported = 0;

    // #0 lets the outputs written on the same edge settle first
    always @(negedge cal) begin
        #0;
        if (rst_n === 1'b1 && !kf_reported) begin
            kf_reported = 1;
            // end ngspice's progress line, which has no newline of its own
            $display("");
            $display("p0 = %0d", p_count);
            $display("n0 = %0d", n_count);
            $display("kf = %0.6f", kf / 16384.0);
            $display("fault = %0d", fault);
        end
    end

    always @(posedge valid) begin
        #0;
        if (!window_reported) begin
            window_reported = 1;
            $display("");
            $display("p_count = %0d", p_count);
            $display("n_count = %0d", n_count);
            $display("nf = %0.6f", $itor($signed(nf)) / 16384.0);
            $display("iest_pa = %0d", $signed(iest));
            $display("win_length = %0d", logic_core.divider.divisor_held);
            $display("fault = %0d", fault);
        end
    end

endmodule
