// Counter and sequencer of the bang-bang potentiostat. After reset it waits
// for lock on cal_cap, counts p0 and n0 between two limit-cycle markers (a down
// decision that follows an up) and divides KF = p0/n0, then connects the cell.
// Windows then run back to back from a marker, each ending on the first marker
// at or after win_cycles periods (at least 128) and giving the counts,
// NF = KF*n - p and IEST = NF*20000/M over its actual length M. A zero p0 or
// n0, or a loop that never locks, sets fault and holds KF at 0xFFFF.

module jewelo_logic (
    input  logic        clk_h,
    input  logic        rst_n,
    input  logic        dn_h,
    input  logic        dp_h,
    input  logic [1:0]  cal_sel,
    input  logic [16:0] win_cycles,
    output logic        cal,
    output logic [15:0] kf,
    output logic [35:0] nf,
    output logic [15:0] iest,
    output logic [16:0] p_count,
    output logic [16:0] n_count,
    output logic        valid,
    output logic        cal_busy,
    output logic        fault
);

    typedef enum logic [2:0] {
        CAL_LOCK,
        CAL_ARM,
        CAL_COUNT,
        CAL_DIVIDE,
        CELL_LOCK,
        CELL_ARM,
        MEASURE
    } state_t;

    localparam logic [12:0] CAL_LOCK_LIMIT  = 13'd64;
    localparam logic [12:0] CELL_LOCK_LIMIT = 13'd4096;
    localparam logic [16:0] MARKER_MARGIN   = 17'd64;
    localparam logic [16:0] MIN_WINDOW      = 17'd128;
    localparam logic [17:0] MAX_WINDOW      = 18'h1FFFF;

    state_t state;

    // observed by the testbenches only
    logic measuring;
    assign measuring = state == MEASURE;

    logic [16:0] cycles;
    logic [16:0] p_total;
    logic [16:0] n_total;
    logic [35:0] nf_total;
    logic [16:0] window_target;
    logic        previous_up;
    logic        iest_negative;

    // decision of this clock
    logic up;
    logic down;
    logic marker;
    assign up     = dp_h;
    assign down   = dn_h;
    assign marker = dn_h && !dp_h && previous_up;

    logic [16:0] cycles_next;
    logic [16:0] p_next;
    logic [16:0] n_next;
    logic [35:0] nf_next;
    assign cycles_next = cycles + 17'd1;
    assign p_next      = p_total + {16'd0, up};
    assign n_next      = n_total + {16'd0, down};
    // KF for each n and 2^14 for each p, so no multiplier
    assign nf_next     = nf_total + (down ? {20'd0, kf} : 36'd0)
                                  - (up ? 36'd16384 : 36'd0);

    logic [16:0] cal_window;
    logic [16:0] win_clamped;
    assign cal_window  = 17'd128 << cal_sel;
    assign win_clamped = (win_cycles < MIN_WINDOW) ? MIN_WINDOW : win_cycles;

    // lock detector, shared by both loads
    logic lock_restart;
    logic locked;
    logic lock_timeout;

    jewelo_lock lock (
        .clk     (clk_h),
        .rst_n   (rst_n),
        .restart (lock_restart),
        .up      (up),
        .down    (down),
        .limit   (state == CAL_LOCK ? CAL_LOCK_LIMIT : CELL_LOCK_LIMIT),
        .locked  (locked),
        .timeout (lock_timeout)
    );

    // calibration end
    logic cal_stop;
    logic cal_give_up;
    logic cal_usable;
    assign cal_stop    = state == CAL_COUNT && marker && cycles_next >= cal_window;
    assign cal_give_up = (state == CAL_ARM && !marker && cycles_next >= MARKER_MARGIN)
                      || (state == CAL_COUNT && !cal_stop
                          && cycles_next >= cal_window + MARKER_MARGIN)
                      || (state == CAL_LOCK && lock_timeout);
    assign cal_usable  = p_next != 17'd0 && n_next != 17'd0;

    // window start and end
    logic        window_start;
    logic [17:0] window_limit;
    logic        window_end;
    assign window_start = state == CELL_ARM && (marker || cycles_next >= MARKER_MARGIN);

    // A loop near full scale can go a whole window without a marker. Such a
    // window starts or ends MARKER_MARGIN periods late at any phase and fault
    // is left alone, because its counts are still exact and only the edge
    // error widens to the limit-cycle band. The limit is capped so that M and
    // the counts stay within 17 bits.
    assign window_limit = ({1'b0, window_target} + {1'b0, MARKER_MARGIN} > MAX_WINDOW)
                        ? MAX_WINDOW : {1'b0, window_target} + {1'b0, MARKER_MARGIN};
    assign window_end   = state == MEASURE
                       && ((marker && cycles_next >= window_target)
                           || {1'b0, cycles_next} >= window_limit);

    // shared divider
    logic        divide_start;
    logic [35:0] numerator;
    logic [16:0] divisor;
    logic        divide_done;
    logic [15:0] quotient;
    logic        quotient_overflow;

    logic [35:0] nf_magnitude;
    logic [50:0] nf_scaled;
    assign nf_magnitude = nf_next[35] ? -nf_next : nf_next;
    // 20000 = 2^14 + 2^12 - 2^9 + 2^5
    assign nf_scaled    = ({15'd0, nf_magnitude} << 14) + ({15'd0, nf_magnitude} << 12)
                        - ({15'd0, nf_magnitude} << 9) + ({15'd0, nf_magnitude} << 5);

    assign divide_start = (cal_stop && cal_usable) || window_end;
    assign numerator    = state == MEASURE ? nf_scaled[49:14] : {5'd0, p_next, 14'd0};
    assign divisor      = state == MEASURE ? cycles_next : n_next;

    jewelo_divider divider (
        .clk       (clk_h),
        .rst_n     (rst_n),
        .start     (divide_start),
        .numerator (numerator),
        .divisor   (divisor),
        .busy      (),
        .done      (divide_done),
        .quotient  (quotient),
        .overflow  (quotient_overflow)
    );

    logic [15:0] iest_magnitude;
    assign iest_magnitude = (quotient_overflow || quotient[15]) ? 16'h7FFF : quotient;

    assign lock_restart = (state == CAL_DIVIDE && divide_done) || cal_give_up
                       || (cal_stop && !cal_usable);

    always_ff @(posedge clk_h or negedge rst_n) begin
        if (!rst_n) begin
            state         <= CAL_LOCK;
            cal           <= 1'b1;
            cal_busy      <= 1'b0;
            fault         <= 1'b0;
            kf            <= '0;
            nf            <= '0;
            iest          <= '0;
            p_count       <= '0;
            n_count       <= '0;
            valid         <= 1'b0;
            cycles        <= '0;
            p_total       <= '0;
            n_total       <= '0;
            nf_total      <= '0;
            window_target <= MIN_WINDOW;
            previous_up   <= 1'b0;
            iest_negative <= 1'b0;
        end else begin
            previous_up <= dp_h && !dn_h;
            valid       <= 1'b0;

            case (state)
                CAL_LOCK: begin
                    cal_busy <= 1'b1;
                    cycles   <= '0;
                    if (locked)
                        state <= CAL_ARM;
                end

                CAL_ARM: begin
                    cycles  <= cycles_next;
                    p_total <= '0;
                    n_total <= '0;
                    if (marker) begin
                        state  <= CAL_COUNT;
                        cycles <= '0;
                    end
                end

                CAL_COUNT: begin
                    cycles  <= cycles_next;
                    p_total <= p_next;
                    n_total <= n_next;
                    if (cal_stop) begin
                        p_count <= p_next;
                        n_count <= n_next;
                    end
                    if (cal_stop && cal_usable)
                        state <= CAL_DIVIDE;
                end

                CAL_DIVIDE: begin
                    if (divide_done) begin
                        kf       <= quotient;
                        cal      <= 1'b0;
                        cal_busy <= 1'b0;
                        state    <= CELL_LOCK;
                    end
                end

                CELL_LOCK: begin
                    cycles   <= '0;
                    p_total  <= '0;
                    n_total  <= '0;
                    nf_total <= '0;
                    if (locked || lock_timeout)
                        state <= CELL_ARM;
                    if (lock_timeout)
                        fault <= 1'b1;
                end

                CELL_ARM: begin
                    cycles <= cycles_next;
                    if (window_start) begin
                        state         <= MEASURE;
                        cycles        <= '0;
                        window_target <= win_clamped;
                    end
                end

                MEASURE: begin
                    if (window_end) begin
                        p_count       <= p_next;
                        n_count       <= n_next;
                        nf            <= nf_next;
                        iest_negative <= nf_next[35];
                        cycles        <= '0;
                        p_total       <= '0;
                        n_total       <= '0;
                        nf_total      <= '0;
                        window_target <= win_clamped;
                    end else begin
                        cycles   <= cycles_next;
                        p_total  <= p_next;
                        n_total  <= n_next;
                        nf_total <= nf_next;
                    end
                    if (divide_done) begin
                        iest  <= iest_negative ? -iest_magnitude : iest_magnitude;
                        valid <= 1'b1;
                    end
                end

                default: state <= CAL_LOCK;
            endcase

            // calibration abandoned: KF held at its largest value
            if (cal_give_up || (cal_stop && !cal_usable)) begin
                fault    <= 1'b1;
                kf       <= 16'hFFFF;
                cal      <= 1'b0;
                cal_busy <= 1'b0;
                state    <= CELL_LOCK;
            end
        end
    end

endmodule
