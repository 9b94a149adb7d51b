// Trim logic testbench around the model
`timescale 1ns / 1ps

module pga_trim_bench;

    localparam real PERIOD = 400.0;

    // Clocks from the trim edge to done: three to synchronise the request,
    // then one of output reset and one of integration for each of five bits
    localparam int SEARCH_CYCLES = 13;
    localparam int SEARCH_LIMIT  = 40;
    localparam int BENCH_LIMIT   = 20000;

    localparam logic [4:0] MID_SCALE = 5'b10000;

    // Clock, 2.5 MHz
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic       rst_n = 1'b0;
    logic       trim = 1'b0;
    logic       code_load = 1'b0;
    logic [4:0] code_in = '0;
    logic       pd = 1'b0;
    logic [1:0] g = 2'b10;
    real        inp = 0.8, inn = 0.8, vcm = 0.8;
    real        outp, outn;
    wire  [4:0] code;
    wire        done, search, trim_mode, out_reset, decision;

    pga_trim trim_logic (
        .clk, .rst_n, .trim, .code_load, .code_in, .decision,
        .code, .done, .search, .trim_mode, .out_reset
    );

    pga_model amplifier (
        .inp, .inn, .vcm, .outp, .outn, .clk, .pd, .g,
        .code, .search, .trim_mode, .out_reset, .decision
    );

    int failures = 0;
    int cases = 0;
    real lsb;
    real reach_low, reach_high;
    real largest_residual = 0.0;

    // Case lists
    int         tie_codes[6]    = '{0, 7, 15, 16, 23, 30};
    int         zero_codes[6]   = '{16, 24, 8, 1, 17, 31};
    real        far_offsets[6]  = '{20.0e-3, -20.0e-3, 50.0e-3, -50.0e-3, 0.3, -0.3};
    logic [4:0] stored_codes[4] = '{5'b01011, 5'b00000, 5'b11111, 5'b10101};
    logic [1:0] change_from[3]  = '{2'b10, 2'b11, 2'b10};
    logic [1:0] change_to[3]    = '{2'b11, 2'b10, 2'b00};
    logic [1:0] wake_gains[3]   = '{2'b10, 2'b11, 2'b01};

    task automatic fail(input string what);
        failures++;
        $display("logic: FAIL %s", what);
    endtask

    // Step to just after the next rising edge, or to the middle of the low phase
    task automatic after_rise();
        @(posedge clk) #1;
    endtask

    task automatic low_phase();
        @(negedge clk) #(PERIOD / 4);
    endtask

    function automatic real residual(input logic [4:0] trial);
        return amplifier.offset_at(trial, 1'b0);
    endfunction

    // Code that a binary search on the model's decisions reaches. The
    // comparator reports 1 while the offset with the search cell is above zero.
    function automatic logic [4:0] searched_code();
        logic [4:0] trial;
        trial = MID_SCALE;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            if (!(amplifier.offset_at(trial, 1'b1) > 0.0)) trial[bit_index] = 1'b0;
            if (bit_index > 0) trial[bit_index - 1] = 1'b1;
        end
        return trial;
    endfunction

    // Distance in codes from a code to the nearest code of least residual
    task automatic codes_from_best(input logic [4:0] found, output int distance, output int best);
        real least;
        least = abs(residual(5'd0));
        for (int c = 1; c < 32; c++)
            if (abs(residual(c)) < least) least = abs(residual(c));
        distance = 32;
        for (int c = 0; c < 32; c++) begin
            if (abs(residual(c)) <= least + 1e-6 * abs(lsb)) begin
                if (distance > iabs(int'(found) - c)) begin
                    distance = iabs(int'(found) - c);
                    best = c;
                end
            end
        end
    endtask

    function automatic real abs(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic int iabs(input int x);
        return x < 0 ? -x : x;
    endfunction

    // One search from a trim edge in the low phase. Checks the controls
    // after every rising edge, and returns the clocks to done and the code
    // held. A second trim edge can be given at a clock of the search.
    task automatic run_search(input string name, output int cycles, output logic [4:0] found,
                              input int retrigger_at);
        int resets;
        bit finished;
        resets = 0;
        finished = 0;
        cycles = 0;
        low_phase();
        trim = 1'b1;
        while (cycles < SEARCH_LIMIT && !finished) begin
            after_rise();
            cycles++;
            if (cycles == 2) trim = 1'b0;
            if (retrigger_at > 0 && cycles == retrigger_at) trim = 1'b1;
            if (cycles == 3 && !trim_mode) fail($sformatf("%s: no search started after the trim edge", name));
            if (cycles >= 3 && !done) begin
                if (!trim_mode || !search)
                    fail($sformatf("%s: trim_mode %b search %b at clock %0d of the search",
                                   name, trim_mode, search, cycles));
                if (out_reset) resets++;
            end
            if (cycles >= 3 && done) finished = 1;
            if (cycles >= 3 && cycles < SEARCH_CYCLES && done)
                fail($sformatf("%s: done high at clock %0d of the search", name, cycles));
        end
        found = code;
        if (!finished) begin
            fail($sformatf("%s: no done within %0d clocks", name, SEARCH_LIMIT));
            return;
        end
        if (cycles != SEARCH_CYCLES)
            fail($sformatf("%s: done after %0d clocks, not %0d", name, cycles, SEARCH_CYCLES));
        if (resets != 5)
            fail($sformatf("%s: %0d clocks of output reset, not 5", name, resets));
        if (trim_mode || search || out_reset)
            fail($sformatf("%s: trim_mode %b search %b out_reset %b with done",
                           name, trim_mode, search, out_reset));
    endtask

    // Code held and controls idle for some clocks after done
    task automatic check_held(input string name, input logic [4:0] expected, input int clocks);
        repeat (clocks) begin
            after_rise();
            if (code !== expected || done !== 1'b1 || trim_mode || search || out_reset) begin
                fail($sformatf("%s: after done code %05b done %b trim_mode %b search %b out_reset %b, held %05b expected",
                               name, code, done, trim_mode, search, out_reset, expected));
                return;
            end
        end
    endtask

    // One offset case: the search must reach the code that a binary search
    // on the model's decisions gives, within one code of the least residual,
    // and exactly at an end code past the DAC's reach
    task automatic offset_case(input string name, input real offset, input bit past_reach);
        int cycles, distance, best, failed_before;
        logic [4:0] found, expected;
        failed_before = failures;
        cases++;
        amplifier.set_offset(offset);
        expected = searched_code();
        run_search(name, cycles, found, 0);
        codes_from_best(found, distance, best);
        if (found !== expected)
            fail($sformatf("%s: code %05b, a binary search on the decisions gives %05b", name, found, expected));
        if (distance > 1)
            fail($sformatf("%s: code %0d is %0d codes from code %0d of least residual", name, found, distance, best));
        if (past_reach && found !== best[4:0])
            fail($sformatf("%s: code %0d past the reach, end code %0d expected", name, found, best));
        check_held(name, found, 3);
        if (offset >= reach_low - abs(lsb) / 2.0 && offset <= reach_high + abs(lsb) / 2.0
                && abs(residual(found)) > largest_residual)
            largest_residual = abs(residual(found));
        $display("logic: case %0d %s: offset %+.4f mV, code %0d (least residual at %0d), residual %+.4f mV (%+.2f LSB), %0d clocks, %s",
                 cases, name, offset * 1e3, found, best, residual(found) * 1e3, residual(found) / abs(lsb),
                 cycles, failures == failed_before ? "pass" : "FAIL");
    endtask

    // Offsets of the special cases, found with the model's offset at zero.
    // The residual moves one for one with the offset.
    function automatic real tie_offset(input int c);
        return -(residual(c) + residual(c + 1)) / 2.0;
    endfunction

    function automatic real decision_zero_offset(input int c);
        return -amplifier.offset_at(c, 1'b1);
    endfunction

    function automatic real zero_residual_offset(input int c);
        return -residual(c);
    endfunction

    // One sample: the input difference steps 5 ns into p2 from zero, the
    // output is read 2 ns before clk falls, and g can change in the middle
    // of the p2
    task automatic take_sample(input real difference, input logic [1:0] change_to, input bit change,
                               output real result);
        @(posedge clk) #5;
        inp = vcm + difference / 2.0;
        inn = vcm - difference / 2.0;
        #(PERIOD / 4 - 5.0);
        if (change) g = change_to;
        #(PERIOD / 4 - 2.0);
        result = outp - outn;
        @(negedge clk) #5;
        inp = vcm;
        inn = vcm;
    endtask

    // Gains of g = 00, 01, 10 and 11
    function automatic real nominal_gain(input logic [1:0] select);
        return real'(1 << select);
    endfunction

    // A sample must come out within 1% of the nominal gain, less the model's
    // gain error, plus the held code's offset through the noise gain
    task automatic check_sample(input string name, input logic [1:0] select, input real difference,
                                input real result);
        real expected;
        expected = nominal_gain(select) * (1.0 + amplifier.gain_error * amplifier.beta_scale(select)) * difference
                 + amplifier.noise_gain_of(select) * amplifier.offset_at(code, 1'b0);
        if (abs(result - expected) > 0.01 * abs(nominal_gain(select) * difference))
            fail($sformatf("%s: output %+.5f V, %+.5f V expected at gain %0d",
                           name, result, expected, int'(nominal_gain(select))));
    endtask

    // Give up after a fixed number of clocks
    initial begin
        repeat (BENCH_LIMIT) @(posedge clk);
        fail($sformatf("the bench did not end within %0d clocks", BENCH_LIMIT));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        int cycles, started, failed_before;
        logic [4:0] found, expected;
        real offset;
        real ties[6], zeros[6];
        real result;

        lsb = amplifier.lsb;
        $display("logic: model LSB %.4f mV, search cell %+.4f mV", lsb * 1e3,
                 (amplifier.offset_at(MID_SCALE, 1'b1) - amplifier.offset_at(MID_SCALE, 1'b0)) * 1e3);

        // Reset values
        repeat (2) after_rise();
        cases++;
        if (code !== MID_SCALE || done !== 1'b0 || trim_mode !== 1'b0 || search !== 1'b0 || out_reset !== 1'b0)
            fail($sformatf("in reset: code %05b done %b trim_mode %b search %b out_reset %b",
                           code, done, trim_mode, search, out_reset));
        low_phase();
        rst_n = 1'b1;
        repeat (3) after_rise();
        if (code !== MID_SCALE || done !== 1'b0 || trim_mode !== 1'b0)
            fail($sformatf("after reset: code %05b done %b trim_mode %b", code, done, trim_mode));
        $display("logic: case %0d reset values: code %05b done %b", cases, code, done);

        // Find the special offsets
        amplifier.set_offset(0.0);
        for (int i = 0; i < 6; i++) begin
            ties[i] = tie_offset(tie_codes[i]);
            zeros[i] = decision_zero_offset(zero_codes[i]);
        end
        reach_low = zero_residual_offset(0);
        reach_high = zero_residual_offset(31);

        // Special offsets: zero, ties, decisions on zero, the reach ends
        $display("logic: offsets at special points");
        offset_case("zero", 0.0, 0);
        for (int i = 0; i < 6; i++)
            offset_case($sformatf("tie of codes %0d and %0d", tie_codes[i], tie_codes[i] + 1), ties[i], 0);
        for (int i = 0; i < 6; i++)
            offset_case($sformatf("decision on zero at code %0d", zero_codes[i]), zeros[i], 0);
        offset_case("code 0 exactly", reach_low, 0);
        offset_case("code 31 exactly", reach_high, 0);

        // Sweep across and beyond the DAC's range, both signs
        $display("logic: offsets from -16 to +16 mV in 0.4 mV steps");
        for (int k = -40; k <= 40; k++) begin
            offset = k * 0.4e-3;
            offset_case("sweep", offset, offset > reach_high + abs(lsb) || offset < reach_low - abs(lsb));
        end

        // Past the reach
        $display("logic: offsets past the reach");
        for (int i = 0; i < 6; i++) offset_case("past the reach", far_offsets[i], 1);

        // Load a stored code while idle
        $display("logic: code_load while idle");
        for (int i = 0; i < 4; i++) begin
            logic [4:0] stored, previous;
            stored = stored_codes[i];
            failed_before = failures;
            cases++;
            low_phase();
            previous = code;
            code_in = stored;
            code_load = 1'b1;
            @(posedge clk);
            if (code !== previous) fail($sformatf("code_load: code changed to %05b before the clock edge", code));
            #1;
            if (code !== stored) fail($sformatf("code_load: code %05b after the edge, %05b loaded", code, stored));
            if (done !== 1'b1) fail($sformatf("code_load: done %b after a load, was 1", done));
            if (trim_mode || search || out_reset) fail("code_load: a control rose on a load");
            low_phase();
            code_load = 1'b0;
            code_in = ~stored;
            repeat (2) after_rise();
            if (code !== stored) fail($sformatf("code_load: code %05b after code_load fell, %05b held expected",
                                                code, stored));
            $display("logic: case %0d code_load %05b: code %05b, %s", cases, stored, code,
                     failures == failed_before ? "pass" : "FAIL");
        end

        // A load during a search is dropped: the search ends on its own code
        $display("logic: code_load during a search");
        failed_before = failures;
        cases++;
        amplifier.set_offset(4.1e-3);
        expected = searched_code();
        code_in = ~expected;
        fork
            run_search("code_load during a search", cycles, found, 0);
            begin
                repeat (8) @(posedge clk);
                @(negedge clk) code_load = 1'b1;
                @(negedge clk) code_load = 1'b0;
            end
        join
        if (found !== expected) fail($sformatf("code_load during a search: code %05b, %05b expected", found, expected));
        check_held("code_load during a search", expected, 2);
        $display("logic: case %0d code_load during a search: code %05b, %s", cases, found,
                 failures == failed_before ? "pass" : "FAIL");

        // A load at the clock edge that starts a search is dropped
        $display("logic: code_load at the start of a search");
        failed_before = failures;
        cases++;
        amplifier.set_offset(-1.3e-3);
        expected = searched_code();
        code_in = 5'b00101;
        fork
            run_search("code_load at the start of a search", cycles, found, 0);
            begin
                @(posedge trim);
                repeat (2) @(posedge clk);
                #1 code_load = 1'b1;
                @(posedge clk);
                #1 code_load = 1'b0;
                if (code !== MID_SCALE || !trim_mode)
                    fail($sformatf("code_load at the start of a search: code %05b trim_mode %b at the start",
                                   code, trim_mode));
            end
        join
        if (found !== expected)
            fail($sformatf("code_load at the start of a search: code %05b, %05b expected", found, expected));
        $display("logic: case %0d code_load at the start of a search: code %05b, %s", cases, found,
                 failures == failed_before ? "pass" : "FAIL");

        // A trim edge during a search is dropped: the search neither restarts
        // nor follows on, and the next edge after done starts a new one
        $display("logic: trim during a search");
        failed_before = failures;
        cases++;
        amplifier.set_offset(-5.3e-3);
        expected = searched_code();
        run_search("trim during a search", cycles, found, 9);
        if (found !== expected) fail($sformatf("trim during a search: code %05b, %05b expected", found, expected));
        check_held("trim during a search", expected, 6);
        low_phase();
        trim = 1'b0;
        check_held("trim during a search, trim low", expected, 3);
        $display("logic: case %0d trim during a search: code %05b after %0d clocks, trim held high to 6 clocks after done, %s",
                 cases, found, cycles, failures == failed_before ? "pass" : "FAIL");
        offset_case("new search after a dropped trim", 2.2e-3, 0);

        // Reset in the middle of a search, in an output reset clock
        $display("logic: rst_n during a search");
        failed_before = failures;
        cases++;
        amplifier.set_offset(6.7e-3);
        low_phase();
        trim = 1'b1;
        repeat (2) @(posedge clk);
        #1 trim = 1'b0;
        // Rising edges 3, 6, 9, 12 and 15 after the request open an output reset
        repeat (7) @(posedge clk);
        #50;
        if (!out_reset || !trim_mode || !search) fail("rst_n during a search: the search is not in an output reset clock");
        $display("logic: before rst_n code %05b done %b search %b trim_mode %b out_reset %b",
                 code, done, search, trim_mode, out_reset);
        rst_n = 1'b0;
        #1;
        if (code !== MID_SCALE || done !== 1'b0 || trim_mode !== 1'b0 || search !== 1'b0 || out_reset !== 1'b0)
            fail($sformatf("rst_n during a search: code %05b done %b trim_mode %b search %b out_reset %b at once",
                           code, done, trim_mode, search, out_reset));
        repeat (2) after_rise();
        if (code !== MID_SCALE || done || trim_mode || search || out_reset)
            fail("rst_n during a search: outputs moved in reset");
        low_phase();
        rst_n = 1'b1;
        repeat (6) begin
            after_rise();
            if (code !== MID_SCALE || done || trim_mode || search || out_reset)
                fail($sformatf("rst_n during a search: after release code %05b done %b trim_mode %b",
                               code, done, trim_mode));
        end
        $display("logic: case %0d rst_n during a search: code %05b done %b, %s", cases, code, done,
                 failures == failed_before ? "pass" : "FAIL");
        offset_case("search after a reset", 6.7e-3, 0);

        // Reset with a search done clears done and the code
        failed_before = failures;
        cases++;
        low_phase();
        rst_n = 1'b0;
        #1;
        if (code !== MID_SCALE || done !== 1'b0)
            fail($sformatf("rst_n after done: code %05b done %b", code, done));
        low_phase();
        rst_n = 1'b1;
        $display("logic: case %0d rst_n after done: code %05b done %b, %s", cases, code, done,
                 failures == failed_before ? "pass" : "FAIL");

        // A trim input held high through a reset is a new edge at release
        $display("logic: trim held high through a reset");
        failed_before = failures;
        cases++;
        amplifier.set_offset(3.3e-3);
        expected = searched_code();
        low_phase();
        rst_n = 1'b0;
        trim = 1'b1;
        repeat (3) begin
            after_rise();
            if (trim_mode || done || code !== MID_SCALE)
                fail("trim held high through a reset: the logic moved in reset");
        end
        low_phase();
        rst_n = 1'b1;
        cycles = 0;
        started = 0;
        while (cycles < SEARCH_LIMIT && !done) begin
            after_rise();
            cycles++;
            if (trim_mode && started == 0) started = cycles;
        end
        if (started != 3 || cycles != SEARCH_CYCLES || code !== expected)
            fail($sformatf("trim held high through a reset: search from clock %0d to %0d, code %05b, %05b expected",
                           started, cycles, code, expected));
        low_phase();
        trim = 1'b0;
        check_held("trim held high through a reset", expected, 3);
        $display("logic: case %0d trim held high through a reset: search from clock %0d to %0d after release, code %05b, %s",
                 cases, started, cycles, code, failures == failed_before ? "pass" : "FAIL");

        // Gain 8: a search at gain 8 ends as at gain 4, and the samples that
        // follow carry the gain and the noise gain of gain 8
        $display("logic: gain 8");
        g = 2'b11;
        offset_case("search at gain 8", 4.7e-3, 0);
        failed_before = failures;
        cases++;
        take_sample(50.0e-3, 2'b11, 0, result);
        check_sample("amplify at gain 8, +50 mV", 2'b11, 50.0e-3, result);
        take_sample(-62.5e-3, 2'b11, 0, result);
        check_sample("amplify at gain 8, -62.5 mV", 2'b11, -62.5e-3, result);
        $display("logic: case %0d amplify at gain 8 after the search: %+.5f V at -62.5 mV, %s", cases, result,
                 failures == failed_before ? "pass" : "FAIL");

        // A gain change in the middle of a p2 leaves that sample at the old
        // gain, and the next sample has the new one
        $display("logic: gain changes in p2");
        foreach (change_from[i]) begin
            failed_before = failures;
            cases++;
            g = change_from[i];
            take_sample(25.0e-3, 2'b00, 0, result);
            take_sample(25.0e-3, change_to[i], 1, result);
            check_sample("sample with g changed in its p2", change_from[i], 25.0e-3, result);
            take_sample(-25.0e-3, 2'b00, 0, result);
            check_sample("sample after g changed", change_to[i], -25.0e-3, result);
            $display("logic: case %0d gain change %0d to %0d in p2: next sample %+.5f V, %s", cases,
                     int'(nominal_gain(change_from[i])), int'(nominal_gain(change_to[i])), result,
                     failures == failed_before ? "pass" : "FAIL");
        end

        // g set during power-down: the first sample after wake has that gain.
        // pd falls 5 ns into p1, which leaves the bias the rest of the p1.
        $display("logic: gain set during power-down");
        foreach (wake_gains[i]) begin
            failed_before = failures;
            cases++;
            low_phase();
            pd = 1'b1;
            repeat (2) @(posedge clk);
            low_phase();
            g = wake_gains[i];
            repeat (2) @(posedge clk);
            @(negedge clk) #5;
            pd = 1'b0;
            take_sample(30.0e-3, 2'b00, 0, result);
            check_sample("first sample after wake", wake_gains[i], 30.0e-3, result);
            $display("logic: case %0d g set to gain %0d in power-down: first sample %+.5f V, %s", cases,
                     int'(nominal_gain(wake_gains[i])), result, failures == failed_before ? "pass" : "FAIL");
        end

        $display("logic: %0d cases, largest residual within the reach %.4f mV (%.2f LSB)",
                 cases, largest_residual * 1e3, largest_residual / abs(lsb));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
