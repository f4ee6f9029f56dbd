// PFM selector testbench

`timescale 1ps / 1ps

module pfm_selector_tb;

    localparam int HALF_PERIOD_PS = 3472;
    localparam int INPUT_DELAY_PS = 1000;
    localparam int SAMPLE_DELAY_PS = 2000;
    localparam int RANDOM_CYCLES = 40000;
    localparam int REPORT_LIMIT = 25;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic rail_ok;
    logic full = 1'b0;
    logic long = 1'b0;
    logic wake;
    logic r144;
    logic r36;
    logic r18;

    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;
    int reported = 0;
    bit comparing = 1'b0;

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

    // Run the clock at 144 MHz
    always #HALF_PERIOD_PS if (clock_running) clk = ~clk;

    // Keep the reference model's state
    int       model_count;
    bit [2:0] model_rate;
    bit       model_seen;
    bit       model_wake;

    // Count the selector's events
    int up_from_18;
    int up_from_36;
    int down_from_144;
    int down_from_36;
    int blocked_at_144;
    int blocked_at_18;
    int held_by_long;
    int full_and_down;
    int illegal_shifted;
    int recovered [8];
    int rail_drops;

    function automatic bit is_legal(bit [2:0] rate);
        return rate == 3'b100 || rate == 3'b010 || rate == 3'b001;
    endfunction

    function automatic bit pulse_cycle(int count, bit [2:0] rate);
        if (rate[2])
            return 1'b1;
        if (count % 8 == 7)
            return 1'b1;
        return rate[1] && count % 4 == 3;
    endfunction

    // Step the rate at one rate clock edge
    // full moves the code one place towards 144 MHz and the top bit stays. At
    // 144 MHz a step down wins over full, below it full wins, as in the netlist.
    function automatic bit [2:0] next_rate(bit [2:0] rate, bit at_check, bit no_long, bit full_flag);
        if (at_check && !is_legal(rate))
            return 3'b100;
        if (at_check && no_long && rate == 3'b100)
            return 3'b010;
        if (full_flag)
            return {rate[2] | rate[1], rate[0], 1'b0};
        if (at_check && no_long && rate == 3'b010)
            return 3'b001;
        return rate;
    endfunction

    // Count the events that one rate edge exercises
    task automatic cover_step(bit [2:0] rate, bit [2:0] next, bit at_check, bit no_long, bit full_flag);
        if (at_check && !is_legal(rate))
            recovered[rate]++;
        else if (!is_legal(rate))
            illegal_shifted += full_flag;
        else if (at_check && no_long && full_flag)
            full_and_down++;
        else if (rate == 3'b001 && next == 3'b010)
            up_from_18++;
        else if (rate == 3'b010 && next == 3'b100)
            up_from_36++;
        else if (rate == 3'b100 && next == 3'b010)
            down_from_144++;
        else if (rate == 3'b010 && next == 3'b001)
            down_from_36++;
        else if (rate == 3'b100 && full_flag)
            blocked_at_144++;
        else if (rate == 3'b001 && at_check && no_long)
            blocked_at_18++;
        else if (at_check && !no_long && rate != 3'b001)
            held_by_long++;
    endtask

    task automatic model_reset();
        model_count = 0;
        model_rate = 3'b100;
        model_seen = 1'b1;
        model_wake = 1'b1;
    endtask

    // Advance the model at the falling clk edge
    task automatic model_falling_edge();
        bit at_check;
        bit no_long;
        bit [2:0] next;

        if (model_count % 8 == 6) begin
            at_check = model_count == 126;
            no_long = !(model_seen || long);
            next = next_rate(model_rate, at_check, no_long, full);
            cover_step(model_rate, next, at_check, no_long, full);
            model_rate = next;
        end

        if (model_count == 127)
            model_seen = long;
        else
            model_seen = model_seen || long;

        model_count = (model_count + 1) % 128;
    endtask

    always @(negedge clk) begin
        if (rail_ok)
            model_falling_edge();
        else
            model_reset();
    end

    always @(posedge clk) begin
        if (rail_ok)
            model_wake = pulse_cycle(model_count, model_rate);
        else
            model_reset();
    end

    always @(negedge rail_ok) model_reset();

    // Count unknown output bits
    task automatic count_unknown(string where);
        logic [3:0] outputs;
        outputs = {wake, r144, r36, r18};
        for (int i = 0; i < 4; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                if (reported < REPORT_LIMIT) begin
                    $display("unknown: output bit %0d of {wake, r144, r36, r18} is %b at %0t ps (%s)",
                             3 - i, outputs[i], $time, where);
                    reported++;
                end
            end
        end
    endtask

    // Compare the outputs with the model
    task automatic compare(string where);
        logic [3:0] got;
        logic [3:0] want;
        got = {wake, r144, r36, r18};
        want = {model_wake, model_rate};
        samples++;
        count_unknown(where);
        for (int i = 0; i < 4; i++) begin
            if (got[i] !== want[i])
                failures++;
        end
        if (got !== want && reported < REPORT_LIMIT) begin
            $display("mismatch: {wake, r144, r36, r18} read %b, model %b, count %0d at %0t ps (%s)",
                     got, want, model_count, $time, where);
            reported++;
        end
    endtask

    // Sample both clk phases
    always @(clk) begin
        #SAMPLE_DELAY_PS;
        if (comparing)
            compare(clk ? "clk high" : "clk low");
    end

    // Move to the next clk high phase, where inputs change
    task automatic next_cycle(int cycles = 1);
        repeat (cycles) @(posedge clk);
        #INPUT_DELAY_PS;
    endtask

    task automatic run_to_count(int target);
        do next_cycle(); while (model_count != target);
    endtask

    // Load a rate code into the register and the model
    task automatic load_rate(bit [2:0] code);
        dut.r144 = code[2];
        dut.r36 = code[1];
        dut.r18 = code[0];
        model_rate = code;
        #1;
    endtask

    task automatic expect_rate(bit [2:0] code, string what);
        if (model_rate !== code || {r144, r36, r18} !== code) begin
            failures++;
            $display("mismatch: %s, rate code %b, model %b, expected %b", what,
                     {r144, r36, r18}, model_rate, code);
        end
    endtask

    // Wait for the next check and the count-7 cycle behind it
    task automatic pass_check();
        run_to_count(126);
        run_to_count(127);
    endtask

    task automatic drop_rail(int cycles);
        rail_ok = 1'b0;
        rail_drops++;
        #1;
        compare("rail low");
        next_cycle(cycles);
        rail_ok = 1'b1;
    endtask

    // Run the directed tests
    task automatic reset_test();
        $display("test: reset with the clock stopped, then running");
        #INPUT_DELAY_PS;
        rail_ok = 1'b0;
        model_reset();
        #(5 * HALF_PERIOD_PS);
        compare("rail low, clock stopped");
        comparing = 1'b1;
        clock_running = 1'b1;
        next_cycle(3);
        rail_ok = 1'b1;
        next_cycle(16);
        expect_rate(3'b100, "after reset");
        $display("test: reset done, %0d unknown output bits so far", unknown_outputs);
    endtask

    task automatic step_down_test();
        $display("test: steps down 144 to 36 to 18 MHz, blocked at 18 MHz");
        full = 1'b0;
        long = 1'b0;
        pass_check();
        expect_rate(3'b100, "first check after reset, long counted as seen");
        pass_check();
        expect_rate(3'b010, "step down from 144 MHz");
        pass_check();
        expect_rate(3'b001, "step down from 36 MHz");
        pass_check();
        expect_rate(3'b001, "blocked step down at 18 MHz");
    endtask

    task automatic step_up_test();
        $display("test: steps up 18 to 36 to 144 MHz on full, blocked at 144 MHz");
        run_to_count(40);
        full = 1'b1;
        long = 1'b1;
        run_to_count(47);
        expect_rate(3'b010, "step up from 18 MHz");
        run_to_count(55);
        expect_rate(3'b100, "step up from 36 MHz");
        run_to_count(63);
        expect_rate(3'b100, "blocked step up at 144 MHz");
        full = 1'b0;
    endtask

    task automatic long_hold_test();
        $display("test: long in the period holds 144 and 36 MHz");
        long = 1'b0;
        run_to_count(60);
        long = 1'b1;
        next_cycle();
        long = 1'b0;
        pass_check();
        expect_rate(3'b100, "long seen at 144 MHz");
        pass_check();
        expect_rate(3'b010, "no long at 144 MHz");
        run_to_count(20);
        long = 1'b1;
        next_cycle(3);
        long = 1'b0;
        pass_check();
        expect_rate(3'b010, "long seen at 36 MHz");
        run_to_count(126);
        long = 1'b1;
        run_to_count(127);
        expect_rate(3'b010, "long only in the check cycle at 36 MHz");
        next_cycle();
        long = 1'b0;
        pass_check();
        expect_rate(3'b010, "long held into the period from count 127");
    endtask

    task automatic full_and_down_test();
        $display("test: full with no long at a check at every rate");
        long = 1'b0;
        pass_check();
        expect_rate(3'b001, "step down to 18 MHz");
        run_to_count(120);
        full = 1'b1;
        pass_check();
        expect_rate(3'b010, "full wins at 18 MHz");
        full = 1'b0;
        run_to_count(120);
        full = 1'b1;
        pass_check();
        expect_rate(3'b100, "full wins at 36 MHz");
        run_to_count(120);
        pass_check();
        expect_rate(3'b010, "step down wins at 144 MHz");
        full = 1'b0;
    endtask

    task automatic illegal_state_test();
        bit [2:0] codes [5] = '{3'b000, 3'b011, 3'b101, 3'b110, 3'b111};
        $display("test: every illegal rate code recovers at a check");
        foreach (codes[i]) begin
            long = 1'b0;
            full = 1'b0;
            run_to_count(100);
            load_rate(codes[i]);
            pass_check();
            expect_rate(3'b100, $sformatf("recovery from %b without full", codes[i]));
        end
        foreach (codes[i]) begin
            long = 1'b1;
            run_to_count(115);
            load_rate(codes[i]);
            full = 1'b1;
            pass_check();
            full = 1'b0;
            expect_rate(3'b100, $sformatf("recovery from %b with full", codes[i]));
        end
        long = 1'b0;
    endtask

    task automatic rail_test();
        $display("test: rail detector forces 144 MHz and wake");
        full = 1'b0;
        long = 1'b0;
        pass_check();
        pass_check();
        expect_rate(3'b001, "18 MHz before the rail drops");
        run_to_count(8);
        drop_rail(4);
        expect_rate(3'b100, "rail released");
        run_to_count(20);
        load_rate(3'b000);
        @(negedge clk);
        #INPUT_DELAY_PS;
        drop_rail(2);
        expect_rate(3'b100, "rail drop in the low clk phase");
        next_cycle(2);
        clock_running = 1'b0;
        #HALF_PERIOD_PS;
        rail_ok = 1'b0;
        rail_drops++;
        #HALF_PERIOD_PS;
        compare("rail low, clock stopped");
        rail_ok = 1'b1;
        #HALF_PERIOD_PS;
        compare("rail released, clock stopped");
        clock_running = 1'b1;
        next_cycle(2);
    endtask

    // Replay one run of the transistor deck benches/pfm_logic.sp
    // Cycle k of a run carries count start + k in its high clk phase. A '9' in
    // the expected rate marks the settling cycle that the deck leaves free.
    task automatic deck_run(string name, int start, bit [2:0] code, string wake_expected,
                            string rate_expected, int full_from, int long_from, int long_to);
        int mismatches;
        mismatches = 0;
        $display("test: deck %s", name);
        full = 1'b0;
        long = long_from == -1;
        run_to_count((start + 127) % 128);
        load_rate(code);
        dut.seen = 1'b0;
        model_seen = 1'b0;

        for (int k = 0; k < wake_expected.len(); k++) begin
            next_cycle();
            if (k == full_from)
                full = 1'b1;
            if (k == long_from)
                long = 1'b1;
            if (k == long_to)
                long = 1'b0;
            if (wake !== (wake_expected[k] == "1"))
                mismatches++;
            if (rate_expected[k] != "9" && {r144, r36, r18} !== 3'(rate_expected[k] - "0"))
                mismatches++;
            #(HALF_PERIOD_PS + INPUT_DELAY_PS);
            if (wake !== (wake_expected[k] == "1"))
                mismatches++;
        end

        if (mismatches > 0)
            $display("mismatch: deck %s, %0d differences from the expected sequence", name, mismatches);
        failures += mismatches;
        full = 1'b0;
        long = 1'b0;
    endtask

    task automatic deck_test();
        deck_run("run 1, 144 to 36 MHz at a check with no long", 120, 3'b100,
                 "111111110001000100010001", "444444492222222222222222", -2, -2, -2);
        deck_run("run 2, 36 to 18 MHz at a check with no long", 120, 3'b010,
                 "000100010000000100000001", "222222291111111111111111", -2, -2, -2);
        deck_run("run 3, 36 MHz held, long seen before the check", 120, 3'b010,
                 "000100010001000100010001", "222222222222222222222222", -2, 3, 7);
        deck_run("run 4, 18 to 36 to 144 MHz on full", 0, 3'b001,
                 "000000010001000111111111", "111111192222222944444444", 1, -2, -2);
        deck_run("run 5, no rate bit", 120, 3'b000,
                 "000000011111111111111111", "000000094444444444444444", -2, -2, -2);
        deck_run("run 6, r36 and r18 both set", 120, 3'b011,
                 "000100011111111111111111", "333333394444444444444444", -2, -2, -2);
        deck_run("run 7, all rate bits set", 120, 3'b111,
                 "111111111111111111111111", "777777794444444444444444", -2, -2, -2);
        deck_run("run 10, 36 MHz with long held", 0, 3'b010,
                 {18{"0001"}}, {72{"2"}}, -2, -1, -2);
    endtask

    // Drive random flags, rate codes and rail drops
    task automatic random_test();
        $display("test: %0d random cycles", RANDOM_CYCLES);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if ($urandom_range(99) == 0)
                full = ~full;
            if ($urandom_range(149) == 0)
                long = ~long;
            if ($urandom_range(799) == 0)
                load_rate(3'($urandom_range(7)));
            if ($urandom_range(2999) == 0)
                drop_rail($urandom_range(1, 6));
            next_cycle();
            if (cycle % 10000 == 9999)
                $display("test: %0d random cycles, %0d failures so far", cycle + 1, failures);
        end
        full = 1'b0;
        long = 1'b0;
    endtask

    // Fail every event that no test reached
    task automatic check_coverage();
        bit [2:0] codes [5] = '{3'b000, 3'b011, 3'b101, 3'b110, 3'b111};
        $display("coverage: up from 18 %0d, up from 36 %0d, down from 144 %0d, down from 36 %0d",
                 up_from_18, up_from_36, down_from_144, down_from_36);
        $display("coverage: blocked at 144 %0d, blocked at 18 %0d, held by long %0d, full and down %0d",
                 blocked_at_144, blocked_at_18, held_by_long, full_and_down);
        $display("coverage: illegal codes shifted %0d, rail drops %0d", illegal_shifted, rail_drops);
        foreach (codes[i])
            $display("coverage: recovered from %b %0d", codes[i], recovered[codes[i]]);
        failures += (up_from_18 == 0) + (up_from_36 == 0) + (down_from_144 == 0)
                  + (down_from_36 == 0) + (blocked_at_144 == 0) + (blocked_at_18 == 0)
                  + (held_by_long == 0) + (full_and_down == 0) + (illegal_shifted == 0)
                  + (rail_drops == 0);
        foreach (codes[i])
            failures += recovered[codes[i]] == 0;
    endtask

    initial begin
        reset_test();
        step_down_test();
        step_up_test();
        long_hold_test();
        full_and_down_test();
        illegal_state_test();
        rail_test();
        deck_test();
        random_test();
        next_cycle(2);
        comparing = 1'b0;
        check_coverage();
        $display("result: samples %0d", samples);
        $display("result: failures %0d", failures);
        $display("result: unknown_outputs %0d", unknown_outputs);
        $display("result: finished");
        $finish;
    end

    // Stop a hung run without a result
    initial begin
        #(64'd2 * HALF_PERIOD_PS * (RANDOM_CYCLES + 20000));
        $display("watchdog: the run did not finish");
        $fatal(1);
    end

endmodule
