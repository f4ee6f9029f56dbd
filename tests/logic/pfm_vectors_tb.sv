// PFM selector vectors for the pfm_logic deck

`timescale 1ps / 1fs

module pfm_vectors_tb;

    localparam real PERIOD_PS = 1.0e6 / 144.0;
    localparam real EDGE_PS = 1050.0;
    localparam real WAKE_EARLY_PS = 2000.0;
    localparam real RATE_PS = 3200.0;
    localparam real WAKE_LATE_PS = 6000.0;
    localparam int NEVER = -1000;

    // One run of the deck, its events given as a cycle and an offset from
    // that cycle's rising clk edge
    class case_t;
        string    name;
        int       start;
        bit [2:0] code;
        bit       wake_start;
        bit       seen_start;
        int       cycles;
        real      end_ps;
        bit       ramp;
        int       full_cycle;
        real      full_offset_ps;
        int       long_cycle;
        real      long_offset_ps;
        int       long_end_cycle;
        real      long_end_offset_ps;
        int       rail_cycle;
        real      rail_offset_ps;
    endclass

    logic clk = 1'b0;
    logic rail_ok = 1'b1;
    logic full = 1'b0;
    logic long = 1'b0;
    logic wake;
    logic r144;
    logic r36;
    logic r18;

    int out;
    int errors = 0;
    real case_start_ps;

    pfm_selector dut (
        .clk(clk),
        .rail_ok(rail_ok),
        .full(full),
        .long(long),
        .wake(wake),
        .r144(r144),
        .r36(r36),
        .r18(r18)
    );

    function automatic real edge_ps(int cycle, real offset_ps);
        return EDGE_PS + cycle * PERIOD_PS + offset_ps;
    endfunction

    task automatic wait_until(real time_ps);
        real now_ps;
        now_ps = $realtime - case_start_ps;
        if (time_ps < now_ps) begin
            $display("error: event at %0.1f ps lies before %0.1f ps", time_ps, now_ps);
            errors++;
        end else begin
            #(time_ps - now_ps);
        end
    endtask

    function automatic string bit_text(logic value);
        if (value === 1'b1)
            return "1";
        if (value === 1'b0)
            return "0";
        errors++;
        return "x";
    endfunction

    // Run the clock to the end of the run
    task automatic drive_clock(case_t c);
        for (int k = 0; edge_ps(k, 0.0) < c.end_ps; k++) begin
            wait_until(edge_ps(k, 0.0));
            clk = 1'b1;
            wait_until(edge_ps(k, PERIOD_PS / 2));
            clk = 1'b0;
        end
    endtask

    task automatic drive_flags(case_t c);
        fork
            if (c.full_cycle != NEVER) begin
                wait_until(edge_ps(c.full_cycle, c.full_offset_ps));
                full = 1'b1;
            end
            if (c.long_cycle != NEVER) begin
                wait_until(edge_ps(c.long_cycle, c.long_offset_ps));
                long = 1'b1;
                if (c.long_end_cycle != NEVER) begin
                    wait_until(edge_ps(c.long_end_cycle, c.long_end_offset_ps));
                    long = 1'b0;
                end
            end
            if (c.rail_cycle != NEVER) begin
                wait_until(edge_ps(c.rail_cycle, c.rail_offset_ps));
                rail_ok = 1'b1;
            end
        join
    endtask

    // Sample as the deck does and write one line per cycle
    // The rate bits are left free in the cycle after the register moved,
    // because the transistor register settles during that cycle.
    task automatic sample(case_t c);
        string wake_early;
        string wake_late;
        bit [2:0] last_rate;
        bit [2:0] rate;
        last_rate = c.code;
        for (int k = 0; k < c.cycles; k++) begin
            wait_until(edge_ps(k, WAKE_EARLY_PS));
            wake_early = bit_text(wake);
            wait_until(edge_ps(k, RATE_PS));
            rate = {r144, r36, r18};
            wait_until(edge_ps(k, WAKE_LATE_PS));
            wake_late = bit_text(wake);
            if (c.ramp)
                $fdisplay(out, "%s %0d %s %s - - -", c.name, k, wake_early, wake_late);
            else if (rate != last_rate)
                $fdisplay(out, "%s %0d %s %s - - -", c.name, k, wake_early, wake_late);
            else
                $fdisplay(out, "%s %0d %s %s %s %s %s", c.name, k, wake_early, wake_late,
                          bit_text(rate[2]), bit_text(rate[1]), bit_text(rate[0]));
            last_rate = rate;
        end
        if (c.ramp) begin
            wait_until(c.end_ps - 1.0);
            $fdisplay(out, "%s end - - %s %s %s", c.name, bit_text(r144), bit_text(r36), bit_text(r18));
        end
    endtask

    task automatic run_case(case_t c);
        bit [2:0] code;
        $display("vectors: %s, %0d cycles", c.name, c.cycles);
        if (c.ramp)
            $fdisplay(out, "case %s %0d ramp", c.name, c.cycles);
        else
            $fdisplay(out, "case %s %0d", c.name, c.cycles);

        // Preset the state with clk low, as the deck's initial conditions do
        // Copy the code first, because Icarus reads every bit-select of a
        // class property as bit 0.
        code = c.code;
        clk = 1'b0;
        full = 1'b0;
        long = 1'b0;
        rail_ok = 1'b1;
        #1;
        dut.count = 7'(c.start);
        dut.seen = c.seen_start;
        dut.r144 = code[2];
        dut.r36 = code[1];
        dut.r18 = code[0];
        dut.wake = c.wake_start;

        // Hold the selector while the rail ramps below the detector threshold
        if (c.ramp)
            rail_ok = 1'b0;
        #1;
        case_start_ps = $realtime;

        fork
            drive_clock(c);
            drive_flags(c);
            sample(c);
        join
        #PERIOD_PS;
    endtask

    function automatic case_t stepped(string name, int start, bit [2:0] code, bit wake_start);
        case_t c;
        c = new;
        c.name = name;
        c.start = start;
        c.code = code;
        c.wake_start = wake_start;
        c.seen_start = 1'b0;
        c.cycles = 24;
        c.end_ps = 170000.0;
        c.ramp = 1'b0;
        c.full_cycle = NEVER;
        c.long_cycle = NEVER;
        c.long_end_cycle = NEVER;
        c.rail_cycle = NEVER;
        return c;
    endfunction

    initial begin
        case_t c;
        string path;

        if (!$value$plusargs("out=%s", path)) begin
            $display("error: no +out=FILE given");
            $fatal(1);
        end
        out = $fopen(path, "w");
        if (out == 0) begin
            $display("error: cannot write %s", path);
            $fatal(1);
        end

        // Step down at a check with no long
        run_case(stepped("run1", 120, 3'b100, 1'b1));
        run_case(stepped("run2", 120, 3'b010, 1'b0));

        // Block the step with long from 23.5 to 50 ns
        c = stepped("run3", 120, 3'b010, 1'b0);
        c.long_cycle = 3;
        c.long_offset_ps = 23500.0 - edge_ps(3, 0.0);
        c.long_end_cycle = 7;
        c.long_end_offset_ps = 50000.0 - edge_ps(7, 0.0);
        run_case(c);

        // Step up twice on full from 9.5 ns
        c = stepped("run4", 0, 3'b001, 1'b0);
        c.full_cycle = 1;
        c.full_offset_ps = 9500.0 - edge_ps(1, 0.0);
        run_case(c);

        // Recover from illegal codes
        run_case(stepped("run5", 120, 3'b000, 1'b0));
        run_case(stepped("run6", 120, 3'b011, 1'b0));
        run_case(stepped("run7", 120, 3'b111, 1'b1));

        // Ramp the rail from 0.3 V with full and long high from 0.5 ns
        // The detector releases the selector where the tt ramp crosses 0.73 V
        // (1.229 us, cycle 176). With full and long held the selector stays at
        // 144 MHz, so the release cycle does not change the vectors.
        c = stepped("run8", 120, 3'b000, 1'b0);
        c.cycles = 300;
        c.end_ps = 2100000.0;
        c.ramp = 1'b1;
        c.full_cycle = 0;
        c.full_offset_ps = 500.0 - EDGE_PS;
        c.long_cycle = 0;
        c.long_offset_ps = 500.0 - EDGE_PS;
        c.rail_cycle = 176;
        c.rail_offset_ps = 1228571.0 - edge_ps(176, 0.0);
        run_case(c);
        c.name = "run9";
        c.start = 0;
        c.code = 3'b001;
        run_case(c);

        // Hold 36 MHz with long high from 0.5 ns
        c = stepped("run10", 0, 3'b010, 1'b0);
        c.cycles = 72;
        c.end_ps = 505000.0;
        c.long_cycle = 0;
        c.long_offset_ps = 500.0 - EDGE_PS;
        run_case(c);

        // Step down at the check after a period with long: seen starts set
        // and long stays low, so the period's end must clear it
        c = stepped("run11", 120, 3'b100, 1'b1);
        c.seen_start = 1'b1;
        c.cycles = 160;
        c.end_ps = 1125000.0;
        run_case(c);

        $fclose(out);
        $display("vectors: errors %0d", errors);
        if (errors > 0)
            $fatal(1);
        $display("vectors: finished");
        $finish;
    end

endmodule
