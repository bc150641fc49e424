// Self-checking testbench for jewelo_logic and its d_cosim wrapper around a behavioural loop.
`timescale 1ns / 1ps

module tb_logic;

    localparam real PERIOD = 40000.0;
    localparam real VREF   = 200.0;
    localparam int  MAX_DECISIONS = 40000;

    logic        clk_h = 1'b0;
    logic        rst_n = 1'b0;
    logic        dn_h  = 1'b0;
    logic        dp_h  = 1'b1;
    logic [1:0]  cal_sel = 2'd1;
    logic [16:0] win_cycles = 17'd256;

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

    // the d_cosim wrapper at its own setting (cal_sel 1, 256 cycles)
    logic wrapper_window;

    jewelo_cosim wrapper (
        .clk_h    (clk_h),
        .rst_n    (rst_n),
        .dn_h     (dn_h),
        .dp_h     (dp_h),
        .cal      (),
        .valid    (),
        .cal_busy (),
        .fault    (),
        .window   (wrapper_window)
    );

    always #(PERIOD / 2) clk_h = ~clk_h;

    // behavioural loop, voltages in mV
    real v_cap;
    real v_cell;
    real ratio;          // pull-up unit charge over pull-down unit charge
    real load_na;        // positive load raises RE
    int  stream;
    logic decision_down;

    localparam int LOOP        = 0;
    localparam int ZERO_N0     = 1;
    localparam int ALWAYS_DOWN = 2;
    localparam int NO_MARKER   = 3;
    localparam int STUCK_CELL  = 4;

    task automatic half_period();
        real step;
        step = 0.0;
        if (cal) begin
            if (dn_h) step -= 40.0;
            if (dp_h) step += 40.0 * ratio;
            v_cap += 0.5 * step;
        end else begin
            if (dn_h) step -= 0.2;
            if (dp_h) step += 0.2 * ratio;
            // 1 nA for 40 us on 4 nF is 0.01 mV
            v_cell += 0.5 * (step + 0.01 * load_na);
        end
    endtask

    // decision log, index 1 is the first clock after reset release
    int   decisions;
    logic log_up   [0:MAX_DECISIONS];
    logic log_down [0:MAX_DECISIONS];
    logic log_cal  [0:MAX_DECISIONS];
    logic log_valid[0:MAX_DECISIONS];
    logic log_fault[0:MAX_DECISIONS];
    logic log_window[0:MAX_DECISIONS];
    int   valid_count;
    int   scripted_cell_first;

    function automatic logic scripted_down(int index);
        if (stream == ALWAYS_DOWN)
            return 1'b1;
        // one up at decision 3, so lock comes but no down ever follows an up
        if (stream == NO_MARKER)
            return index != 3;
        // on the cell, one marker at decision 4 for the lock, then down only
        if (stream == STUCK_CELL)
            return index - scripted_cell_first + 1 != 3;
        // dd uu until the calibration start marker, then up only
        if (index <= 17)
            return ((index - 1) % 4) < 2;
        return 1'b0;
    endfunction

    always @(posedge clk_h) begin
        half_period();
        decision_down = (cal ? v_cap : v_cell) > VREF;
        if (rst_n && decisions < MAX_DECISIONS) begin
            decisions++;
            log_up[decisions]    = dp_h;
            log_down[decisions]  = dn_h;
            log_cal[decisions]   = cal;
            log_valid[decisions] = valid;
            log_fault[decisions] = fault;
            log_window[decisions] = wrapper_window;
            valid_count += valid;
        end
    end

    always @(negedge clk_h) begin
        half_period();
        if (stream == STUCK_CELL && !cal && scripted_cell_first == 0)
            scripted_cell_first = decisions + 1;
        if (stream != LOOP && rst_n && !(stream == STUCK_CELL && cal))
            decision_down = scripted_down(decisions + 1);
        dn_h <= decision_down;
        dp_h <= !decision_down;
    end

    // results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // reference lock rule on the log: returns the locking decision, or the
    // negated decision at which the limit ran out
    function automatic int reference_lock(int first, int limit);
        bit seen_up;
        bit seen_down;
        int settle;
        int index;
        seen_up = 0;
        seen_down = 0;
        settle = 0;
        for (int k = 1; k <= limit; k++) begin
            index = first + k - 1;
            if (seen_up && seen_down) begin
                settle++;
                if (settle == 8)
                    return index;
            end
            if (k >= 3) begin
                seen_up   |= log_up[index];
                seen_down |= log_down[index];
            end
        end
        return -(first + limit - 1);
    endfunction

    function automatic bit is_marker(int index);
        return log_down[index] && !log_up[index]
            && log_up[index - 1] && !log_down[index - 1];
    endfunction

    // reference calibration
    int  ref_p0, ref_n0, ref_kf, ref_cal_end, ref_cal_start;
    bit  ref_cal_fault;

    task automatic reference_calibration(int window);
        int lock, index, cycles;
        ref_p0 = 0;
        ref_n0 = 0;
        ref_cal_fault = 0;
        ref_cal_start = 0;
        lock = reference_lock(1, 64);
        if (lock < 0) begin
            ref_cal_fault = 1;
            ref_kf = 65535;
            ref_cal_end = -lock;
            return;
        end

        index = lock + 1;
        cycles = 0;
        while (!is_marker(index)) begin
            cycles++;
            if (cycles >= 64) begin
                ref_cal_fault = 1;
                ref_kf = 65535;
                ref_cal_end = index;
                return;
            end
            index++;
        end

        ref_cal_start = index + 1;
        cycles = 0;
        for (index = ref_cal_start; ; index++) begin
            cycles++;
            ref_p0 += log_up[index];
            ref_n0 += log_down[index];
            if (is_marker(index) && cycles >= window)
                break;
            if (cycles >= window + 64) begin
                ref_cal_fault = 1;
                break;
            end
        end
        ref_cal_end = index;

        if (ref_cal_fault || ref_p0 == 0 || ref_n0 == 0) begin
            ref_cal_fault = 1;
            ref_kf = 65535;
        end else begin
            ref_kf = (ref_p0 << 14) / ref_n0;
            if (ref_kf > 65535)
                ref_kf = 65535;
        end
    endtask

    // reference windows on the cell: each starts after a marker (or 64
    // decisions without one) and ends on the first marker at or after
    // `length` decisions, or after `length` + 64
    int ref_window_first;
    int ref_window_last;

    task automatic reference_window(int window_index, int length);
        int lock, index, cycles, limit;
        if (window_index == 0) begin
            lock = reference_lock(first_cell_decision(), 4096);
            index = lock < 0 ? -lock : lock;
            cycles = 0;
            do begin
                index++;
                cycles++;
            end while (!is_marker(index) && cycles < 64);
            ref_window_last = index;
        end
        ref_window_first = ref_window_last + 1;
        limit = length + 64 > 131071 ? 131071 : length + 64;
        index = ref_window_first;
        cycles = 1;
        while (!(is_marker(index) && cycles >= length) && cycles < limit) begin
            index++;
            cycles++;
        end
        ref_window_last = index;
    endtask

    function automatic int first_cell_decision();
        for (int k = 1; k <= decisions; k++)
            if (!log_cal[k])
                return k;
        return -1;
    endfunction

    function automatic int iest_of(longint nf_value, int window);
        longint value;
        value = (nf_value * 20000) / (longint'(window) * 16384);
        if (value > 32767)  value = 32767;
        if (value < -32767) value = -32767;
        return int'(value);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic wait_decisions(int count);
        repeat (count) @(posedge clk_h);
    endtask

    task automatic start(real initial_cap, int select, int window, int kind,
                         real initial_cell = VREF);
        rst_n = 1'b0;
        stream = kind;
        cal_sel = select[1:0];
        win_cycles = window[16:0];
        v_cap = initial_cap;
        v_cell = initial_cell;
        decisions = 0;
        valid_count = 0;
        scripted_cell_first = 0;
        wait_decisions(4);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // per-window results of the last loop case
    int window_iest  [0:7];
    int window_length[0:7];
    int window_p     [0:7];
    int window_n     [0:7];

    // Run the loop through calibration and `windows` windows and compare
    // every output with the reference computed from the decision log.
    task automatic loop_case(string name, int select, int window, real load, int windows,
                             real tolerance_pa, real initial_cap = VREF,
                             real initial_cell = VREF);
        int length, seen, latency, measured, first_window_first, first_window_last;
        bit window_ok;
        longint p, n, nf_ref;
        int iest_ref;
        real ideal;

        ratio = 1.01;
        load_na = load;
        length = window < 128 ? 128 : window;
        start(initial_cap, select, window, LOOP, initial_cell);

        for (int k = 0; k < 3000 && cal; k++)
            @(posedge clk_h);
        #1;
        check(!cal, {name, ": calibration ends"});
        reference_calibration(128 << select);
        check(!fault, {name, ": no fault after calibration"});
        check(kf == ref_kf, $sformatf("%s: kf %0d, reference %0d (p0 %0d n0 %0d)",
                                      name, kf, ref_kf, ref_p0, ref_n0));
        check(p_count == ref_p0 && n_count == ref_n0,
              $sformatf("%s: p0/n0 on the count outputs %0d/%0d, reference %0d/%0d",
                        name, p_count, n_count, ref_p0, ref_n0));

        seen = 0;
        while (seen < windows && decisions < MAX_DECISIONS - 1) begin
            @(posedge clk_h);
            #1;
            if (log_valid[decisions]) begin
                reference_window(seen, length);
                measured = ref_window_last - ref_window_first + 1;
                p = 0;
                n = 0;
                for (int k = ref_window_first; k <= ref_window_last; k++) begin
                    p += log_up[k];
                    n += log_down[k];
                end
                nf_ref = longint'(ref_kf) * n - (p << 14);
                iest_ref = iest_of(nf_ref, measured);
                latency = decisions - ref_window_last;
                check(reference_lock(first_cell_decision(), 4096) > 0, {name, ": cell locks"});
                check(is_marker(ref_window_first - 1) && is_marker(ref_window_last)
                      && measured >= length && measured <= length + 64,
                      $sformatf("%s window %0d: %0d decisions from %0d, markers %0b %0b",
                                name, seen, measured, ref_window_first,
                                is_marker(ref_window_first - 1), is_marker(ref_window_last)));
                check(p_count + n_count == measured,
                      $sformatf("%s window %0d: p + n %0d, length %0d",
                                name, seen, p_count + n_count, measured));
                check(p_count == p && n_count == n,
                      $sformatf("%s window %0d: counts p %0d n %0d, reference %0d %0d",
                                name, seen, p_count, n_count, p, n));
                check($signed(nf) == nf_ref,
                      $sformatf("%s window %0d: nf %0d, reference %0d",
                                name, seen, $signed(nf), nf_ref));
                check($signed(iest) == iest_ref,
                      $sformatf("%s window %0d: iest %0d, reference %0d",
                                name, seen, $signed(iest), iest_ref));
                check(latency == 18,
                      $sformatf("%s window %0d: valid %0d clocks after the window",
                                name, seen, latency));
                window_iest[seen] = $signed(iest);
                window_length[seen] = measured;
                window_p[seen] = p_count;
                window_n[seen] = n_count;
                if (seen == 0) begin
                    first_window_first = ref_window_first;
                    first_window_last = ref_window_last;
                end
                seen++;
            end
        end
        check(seen == windows, $sformatf("%s: %0d of %0d windows", name, seen, windows));

        // wrapper's window: high through the first window's decisions only
        if (select == 1 && window == 256) begin
            window_ok = 1;
            for (int k = 1; k <= decisions; k++)
                window_ok &= log_window[k] === (k >= first_window_first && k <= first_window_last);
            check(window_ok, $sformatf("%s: wrapper window over decisions %0d to %0d", name,
                                       first_window_first, first_window_last));
        end

        // the pull-up carries 1.01 units, so the estimate reads load/1.01
        ideal = load * 1000.0 / ratio;
        for (int k = 0; k < seen; k++)
            check(magnitude(window_iest[k] - ideal) <= tolerance_pa,
                  $sformatf("%s window %0d: iest %0d pA, load %0.0f pA", name, k,
                            window_iest[k], ideal));
        $display("%s: p0 = %0d, n0 = %0d, kf = %0.6f, p = %0d, n = %0d, iest = %0d pA",
                 name, ref_p0, ref_n0, kf / 16384.0, p_count, n_count, $signed(iest));
    endtask

    initial begin
        ratio = 1.01;
        load_na = 0.0;
        stream = LOOP;
        v_cap = 0.0;
        v_cell = VREF;
        decisions = 0;

        // loads at the sign-off setting
        loop_case("load -5 nA", 1, 256, -5.0, 3, 250.0);
        loop_case("load 0 nA", 1, 256, 0.0, 3, 250.0);
        loop_case("load +5 nA", 1, 256, 5.0, 3, 250.0);
        loop_case("load +10 nA", 1, 256, 10.0, 3, 250.0);

        // window settings
        loop_case("win_cycles 100", 1, 100, 5.0, 3, 500.0);
        loop_case("win_cycles 2500", 2, 2500, 5.0, 2, 50.0);

        // Zero-load limit cycle at several start phases, at least one with a
        // run of three downs inside the calibration. RE at the two ends can
        // still differ by up to one 40 mV step, so n0 is good to one count.
        begin : phase
            int runs_of_three;
            real kf_ratio;
            runs_of_three = 0;
            for (int start_mv = 160; start_mv <= 240; start_mv += 10) begin
                loop_case($sformatf("phase %0d mV", start_mv), 1, 256, 0.0, 1, 250.0,
                          start_mv);
                for (int k = ref_cal_start + 2; k <= ref_cal_end; k++)
                    if (log_down[k] && log_down[k - 1] && log_down[k - 2])
                        runs_of_three++;
                kf_ratio = kf / 16384.0;
                check(kf != 16384 && magnitude(kf_ratio - 1.0 / 1.01) < kf_ratio / ref_n0,
                      $sformatf("phase %0d mV: kf %0.6f, true %0.6f", start_mv, kf_ratio,
                                1.0 / 1.01));
            end
            check(runs_of_three >= 1, "phase: a run of three downs is counted");

            loop_case("phase cal_sel 3", 3, 256, 0.0, 1, 250.0);
            kf_ratio = kf / 16384.0;
            check(magnitude(kf_ratio - 1.0 / 1.01) < kf_ratio / ref_n0,
                  $sformatf("phase cal_sel 3: kf %0.6f, true %0.6f", kf_ratio, 1.0 / 1.01));
        end

        // Windows end on a marker, at zero load with the pull-up 1% strong,
        // over start phases of cal_cap and of the cell. With both edges on a
        // marker RE differs by at most one step, so n/1.01 - p is within one
        // count. Kf adds up to one more count (see the phase case), so the
        // estimate must be within two counts of zero.
        for (int cap = 160; cap <= 240; cap += 10)
            for (int offset = -4; offset <= 4; offset++) begin
                loop_case($sformatf("end marker, cal_cap %0d mV, cell %0d uV", cap, offset * 50),
                          1, 256, 0.0, 3, 250.0, cap, VREF + 0.05 * offset);
                for (int k = 0; k < 3; k++) begin
                    check(magnitude(window_n[k] / ratio - window_p[k]) <= 1.0,
                          $sformatf("end marker %0d mV %0d uV window %0d: p %0d n %0d",
                                    cap, offset * 50, k, window_p[k], window_n[k]));
                    check(magnitude(window_iest[k]) <= 2 * 20000.0 / window_length[k],
                          $sformatf("end marker %0d mV %0d uV window %0d: iest %0d pA over %0d",
                                    cap, offset * 50, k, window_iest[k], window_length[k]));
                end
            end

        // the cell locks, then sticks at down: no marker to start or end a window
        begin : stuck
            int seen, lock, expected_first;
            longint nf_ref;
            start(VREF, 1, 256, STUCK_CELL);
            for (int k = 0; k < 3000 && cal; k++)
                @(posedge clk_h);
            reference_calibration(256);
            seen = 0;
            for (int k = 0; k < 1200 && seen < 2; k++) begin
                @(posedge clk_h);
                #1;
                if (log_valid[decisions]) begin
                    reference_window(seen, 256);
                    nf_ref = longint'(kf) * 320;
                    check(p_count == 0 && n_count == 320
                          && ref_window_last - ref_window_first + 1 == 320
                          && decisions - ref_window_last == 18,
                          $sformatf("stuck cell window %0d: p %0d n %0d, valid %0d after",
                                    seen, p_count, n_count, decisions - ref_window_last));
                    check($signed(nf) == nf_ref && $signed(iest) == iest_of(nf_ref, 320),
                          $sformatf("stuck cell window %0d: nf %0d iest %0d", seen,
                                    $signed(nf), $signed(iest)));
                    seen++;
                end
            end
            lock = reference_lock(first_cell_decision(), 4096);
            reference_window(0, 256);
            expected_first = lock + 65;
            check(seen == 2, $sformatf("stuck cell: %0d of 2 windows", seen));
            check(lock > 0 && ref_window_first == expected_first,
                  $sformatf("stuck cell: lock at %0d, first window from %0d", lock,
                            ref_window_first));
            check(!fault && kf == ref_kf, $sformatf("stuck cell: fault %0b kf %0d", fault, kf));
        end

        // the longest window still fits the 17-bit counts
        start(VREF, 1, 131071, STUCK_CELL);
        for (int k = 0; k < 140000 && !valid; k++) begin
            @(posedge clk_h);
            #1;
        end
        check(valid && p_count == 0 && n_count == 131071 && !fault
              && $signed(iest) == iest_of(longint'(kf) * 131071, 131071),
              $sformatf("win_cycles 131071: valid %0b, p %0d n %0d, iest %0d", valid, p_count,
                        n_count, $signed(iest)));

        // no up decision after the start marker
        start(VREF, 1, 256, ZERO_N0);
        wait_decisions(400);
        #1;
        reference_calibration(256);
        check(!cal && fault && kf == 16'hFFFF && ref_cal_fault,
              $sformatf("zero n0: cal %0b fault %0b kf %h", cal, fault, kf));
        check(ref_cal_start == 18 && ref_n0 == 0,
              $sformatf("zero n0: counting from %0d with n0 %0d", ref_cal_start, ref_n0));

        // no lock on cal_cap
        start(VREF, 1, 256, ALWAYS_DOWN);
        wait_decisions(70);
        #1;
        check(!log_fault[64] && log_fault[65] && fault && kf == 16'hFFFF && !cal,
              $sformatf("no lock: fault at decision 64 %0b/%0b, kf %h",
                        log_fault[64], log_fault[65], kf));

        // lock on cal_cap but no start marker
        start(VREF, 1, 256, NO_MARKER);
        wait_decisions(90);
        #1;
        check(!log_fault[75] && log_fault[77] && !log_cal[77] && log_cal[76]
              && kf == 16'hFFFF,
              $sformatf("no marker: fault %0b/%0b, cal %0b/%0b, kf %h", log_fault[75],
                        log_fault[77], log_cal[76], log_cal[77], kf));

        // a load beyond the unit current never locks on the cell
        begin : overload
            int cell_first;
            ratio = 1.01;
            load_na = 25.0;
            start(VREF, 1, 256, LOOP);
            for (int k = 0; k < 3000 && cal; k++)
                @(posedge clk_h);
            cell_first = decisions + 1;
            check(!fault, "overload: no fault before the cell");
            wait_decisions(4096 + 500);
            #1;
            check(!log_fault[cell_first + 4095] && log_fault[cell_first + 4096],
                  "overload: fault after 4096 decisions on the cell");
            check(valid_count >= 1, "overload: windows still run");
            check(n_count == 320 && p_count == 0,
                  $sformatf("overload: counts p %0d n %0d", p_count, n_count));
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
