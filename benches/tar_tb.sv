// Test-access register bench

`timescale 1ns/1ps

module tar_tb;

    // Tester timing: 50 MHz, inputs driven 2 ns after the falling edge, tdo strobed before them
    localparam real HALF_PERIOD = 10.0;
    localparam real DRIVE_DELAY = 2.0;
    localparam real GAP = 30.0;

    // Limits
    localparam real STEP_MIN = 0.7e-3;
    localparam real STEP_MAX = 1.2e-3;
    localparam real VREF_TARGET = 1.2;
    localparam real VREF_RESET_SPREAD = 0.06;
    localparam real ICOMP_HOT_MIN = 20.0e-9;
    localparam real ICOMP_ROOM_MAX = 5.0e-9;
    localparam real VPTAT_ROOM_MIN = 0.4;
    localparam real VPTAT_ROOM_MAX = 0.6;

    localparam logic [7:0] RESET_WORD = 8'b0_1000000;
    localparam int SEED = 20261;
    localparam int RANDOM_WORDS = 300;
    localparam int RANDOM_BURSTS = 200;

    logic tck;
    logic trst_n;
    logic tdi;
    logic tupd;
    logic tdo;
    logic test_en;
    logic [6:0] trim;
    real vdda;
    real temp;
    real vref;
    real atest;

    tar register (
        .tck(tck), .trst_n(trst_n), .tdi(tdi), .tupd(tupd),
        .tdo(tdo), .test_en(test_en), .trim(trim)
    );

    arkgap reference (
        .vdda(vdda), .temp(temp), .trim(trim), .test_en(test_en),
        .vref(vref), .atest(atest)
    );

    int failures = 0;
    int seed = SEED;

    // What the register should hold, kept by the tester alone
    logic [7:0] expected_shift;
    logic [7:0] expected_out;
    real vref_held;

    // Output at each code, 27 C, normal mode
    real vref_at [0:127];

    function automatic string word_text(input logic [7:0] word);
        return $sformatf("test_en %b code %0d", word[7], word[6:0]);
    endfunction

    // Only the first failures are printed
    localparam int PRINTED_FAILURES = 20;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %0t: %s", $realtime, what);
        if (failures == PRINTED_FAILURES)
            $display("further failures are counted, not printed");
    endtask

    // Strobe at the falling edge: tdo, the outputs and vref against what was last written
    task automatic strobe();
        if (tdo !== expected_shift[7])
            fail($sformatf("tdo %b, expected %b", tdo, expected_shift[7]));
        if ({test_en, trim} !== expected_out)
            fail($sformatf("outputs %s, expected %s", word_text({test_en, trim}), word_text(expected_out)));
        if (!(vref == vref_held))
            fail($sformatf("vref %.6f V moved from %.6f V without an update", vref, vref_held));
    endtask

    // One tester cycle with tck stopped low before and after it
    task automatic cycle(input logic data, input logic update);
        strobe();
        #(DRIVE_DELAY);
        tdi = data;
        tupd = update;
        #(HALF_PERIOD - DRIVE_DELAY) tck = 1'b1;
        if (update)
            expected_out = expected_shift;
        else
            expected_shift = {expected_shift[6:0], data};
        #(HALF_PERIOD) tck = 1'b0;
        if (update)
            vref_held = vref;
    endtask

    // Eight shifts (test_en first) and one update; the old word comes out on tdo
    task automatic write_word(input logic [7:0] word, output logic [7:0] old_word);
        logic [7:0] held;
        held = expected_shift;
        for (int position = 7; position >= 0; position--) begin
            old_word[position] = tdo;
            cycle(word[position], 1'b0);
        end
        cycle(1'b0, 1'b1);
        if (old_word !== held)
            fail($sformatf("read back %s through tdo, written %s", word_text(old_word), word_text(held)));
        if ({test_en, trim} !== word)
            fail($sformatf("outputs %s after the update, written %s", word_text({test_en, trim}), word_text(word)));
        tupd = 1'b0;
        #(GAP);
    endtask

    task automatic write(input logic enable, input int code);
        logic [7:0] old_word;
        write_word({enable, code[6:0]}, old_word);
    endtask

    // Average step between two codes, in volts per code, within the step limits
    task automatic check_step(input int code_from, input real vref_from, input int code_to, input real vref_to);
        real step;
        step = (vref_to - vref_from) / (code_to - code_from);
        if (!(step >= STEP_MIN && step <= STEP_MAX))
            fail($sformatf("step %.4f mV per code from code %0d to %0d, limits %.1f to %.1f mV",
                           step * 1e3, code_from, code_to, STEP_MIN * 1e3, STEP_MAX * 1e3));
    endtask

    task automatic set_temperature(input real celsius);
        temp = celsius;
        #1;
        vref_held = vref;
    endtask

    // Tester-driven reset between cycles
    task automatic reset_register();
        #(DRIVE_DELAY);
        trst_n = 1'b0;
        #(HALF_PERIOD);
        expected_shift = RESET_WORD;
        expected_out = RESET_WORD;
        if ({test_en, trim} !== RESET_WORD)
            fail($sformatf("outputs %s during reset", word_text({test_en, trim})));
        trst_n = 1'b1;
        #(HALF_PERIOD);
        vref_held = vref;
    endtask

    // Outputs may move only at an update edge or under reset
    realtime last_rise = -1.0;
    logic update_at_rise = 1'b0;

    always @(posedge tck) begin
        last_rise = $realtime;
        update_at_rise = tupd;
    end

    always @(test_en or trim) begin
        if (trst_n !== 1'b0 && !(update_at_rise === 1'b1 && $realtime == last_rise))
            fail($sformatf("outputs moved to %s away from an update edge", word_text({test_en, trim})));
    end

    initial begin : run
        logic [7:0] old_word;
        logic [7:0] word;
        int directed [7];
        int code;
        int previous_code;
        real previous_vref;
        real step_min;
        real step_max;
        real icomp_normal;
        real vref_normal;
        real atest_cold;
        real atest_room;
        real atest_hot;
        int normal_words;
        int test_words;
        int cycles;
        int updates;
        int length;

        $timeformat(-9, 0, " ns", 0);
        directed = '{0, 1, 63, 64, 65, 126, 127};
        tck = 1'b0;
        tdi = 1'b0;
        tupd = 1'b0;
        trst_n = 1'b1;
        vdda = 3.3;
        temp = 27.0;

        // Reset
        $display("reset: trst_n low for one cycle, 27 C, VDDA 3.3 V");
        #(GAP);
        reset_register();
        if (!(vref > VREF_TARGET - VREF_RESET_SPREAD && vref < VREF_TARGET + VREF_RESET_SPREAD))
            fail($sformatf("vref %.6f V at the reset code, expected within %.3f V of %.1f V", vref, VREF_RESET_SPREAD, VREF_TARGET));
        if (!(atest == 0.0))
            fail($sformatf("atest %.6f V after reset, expected 0", atest));
        $display("reset: outputs %s, tdo %b, vref %.6f V, atest %.3f V", word_text({test_en, trim}), tdo, vref, atest);

        // Directed codes at 27 C
        $display("directed codes at 27 C: steps must lie within %.1f to %.1f mV per code", STEP_MIN * 1e3, STEP_MAX * 1e3);
        previous_code = 64;
        previous_vref = vref;
        foreach (directed[index]) begin
            write_word({1'b0, 7'(directed[index])}, old_word);
            check_step(previous_code, previous_vref, directed[index], vref);
            $display("directed: code %0d read back %s, vref %.6f V, %.4f mV per code from code %0d",
                     directed[index], word_text(old_word), vref,
                     (vref - previous_vref) / (directed[index] - previous_code) * 1e3, previous_code);
            previous_code = directed[index];
            previous_vref = vref;
        end

        // Every code in turn at 27 C
        step_min = 1.0;
        step_max = -1.0;
        for (code = 0; code < 128; code++) begin
            write(1'b0, code);
            vref_at[code] = vref;
            if (code > 0) begin
                check_step(code - 1, vref_at[code - 1], code, vref);
                if (vref - vref_at[code - 1] < step_min) step_min = vref - vref_at[code - 1];
                if (vref - vref_at[code - 1] > step_max) step_max = vref - vref_at[code - 1];
            end
        end
        $display("sweep: codes 0 to 127 written and read back, steps %.4f to %.4f mV, vref %.6f to %.6f V",
                 step_min * 1e3, step_max * 1e3, vref_at[0], vref_at[127]);
        if (!(vref_at[0] < VREF_TARGET && vref_at[127] > VREF_TARGET))
            fail($sformatf("trim range %.6f to %.6f V misses %.1f V", vref_at[0], vref_at[127], VREF_TARGET));

        // Random words, fixed seed: outputs, read-back, repeatable vref, steps
        normal_words = 0;
        test_words = 0;
        previous_code = 127;
        previous_vref = vref_at[127];
        for (int index = 0; index < RANDOM_WORDS; index++) begin
            word = 8'($unsigned($random(seed)));
            word[7] = ($unsigned($random(seed)) % 4) == 0;
            write_word(word, old_word);
            if (word[7]) begin
                test_words++;
                if (!(reference.icomp == 0.0))
                    fail($sformatf("icomp %g A in test mode, %s", reference.icomp, word_text(word)));
                if (!(atest > 0.0))
                    fail($sformatf("atest %.6f V in test mode, %s", atest, word_text(word)));
            end else begin
                normal_words++;
                if (!(vref == vref_at[word[6:0]]))
                    fail($sformatf("vref %.6f V at code %0d, %.6f V in the sweep", vref, word[6:0], vref_at[word[6:0]]));
                if (!(atest == 0.0))
                    fail($sformatf("atest %.6f V in normal mode, %s", atest, word_text(word)));
                if (word[6:0] != previous_code)
                    check_step(previous_code, previous_vref, word[6:0], vref);
                previous_code = word[6:0];
                previous_vref = vref;
            end
        end
        $display("random words: %0d written and read back, seed %0d, %0d normal, %0d in test mode",
                 RANDOM_WORDS, SEED, normal_words, test_words);

        // Shift without update: the outputs and vref are strobed every cycle
        write(1'b0, 7'b1010101);
        for (int position = 23; position >= 0; position--)
            cycle(position % 2 == 0, 1'b0);
        if ({test_en, trim} !== 8'b0_1010101)
            fail($sformatf("outputs %s after 24 shifts without update", word_text({test_en, trim})));
        $display("shift without update: 24 cycles, outputs held at %s, vref held at %.6f V", word_text({test_en, trim}), vref);
        cycle(1'b0, 1'b1);
        if ({test_en, trim} !== expected_shift)
            fail($sformatf("outputs %s after the late update, shifted %s", word_text({test_en, trim}), word_text(expected_shift)));
        tupd = 1'b0;
        #(GAP);

        // Random bursts of shifts and updates, fixed seed
        cycles = 0;
        updates = 0;
        for (int burst = 0; burst < RANDOM_BURSTS; burst++) begin
            length = 1 + $unsigned($random(seed)) % 20;
            for (int index = 0; index < length; index++) begin
                logic update;
                update = ($unsigned($random(seed)) % 6) == 0;
                cycle($random(seed), update);
                cycles++;
                if (update) updates++;
            end
            tupd = 1'b0;
            #(GAP);
            strobe();
        end
        $display("random bursts: %0d bursts, %0d cycles, %0d updates, outputs and tdo strobed every cycle", RANDOM_BURSTS, cycles, updates);

        // Test mode at 105 C, where the curvature current is large
        set_temperature(105.0);
        write(1'b0, 64);
        icomp_normal = reference.icomp;
        vref_normal = vref;
        if (!(icomp_normal > ICOMP_HOT_MIN))
            fail($sformatf("icomp %g A at 105 C in normal mode, expected above %g A", icomp_normal, ICOMP_HOT_MIN));
        if (!(atest == 0.0))
            fail($sformatf("atest %.6f V at 105 C in normal mode, expected 0", atest));
        write(1'b1, 64);
        atest_hot = atest;
        if (!(reference.icomp == 0.0))
            fail($sformatf("icomp %g A at 105 C in test mode, expected exactly 0", reference.icomp));
        if (!(atest > 0.0))
            fail($sformatf("atest %.6f V at 105 C in test mode, expected V_PTAT", atest));
        $display("test mode, 105 C: icomp %.2f nA in normal mode, %.2f nA in test mode; atest 0 to %.4f V; vref %.6f to %.6f V",
                 icomp_normal * 1e9, reference.icomp * 1e9, atest, vref_normal, vref);

        // V_PTAT against temperature, test mode
        set_temperature(27.0);
        atest_room = atest;
        set_temperature(-40.0);
        atest_cold = atest;
        if (!(atest_room > VPTAT_ROOM_MIN && atest_room < VPTAT_ROOM_MAX))
            fail($sformatf("atest %.6f V at 27 C in test mode, expected %.1f to %.1f V", atest_room, VPTAT_ROOM_MIN, VPTAT_ROOM_MAX));
        if (!(atest_cold > 0.0 && atest_cold < atest_room && atest_room < atest_hot))
            fail($sformatf("atest %.4f, %.4f, %.4f V at -40, 27, 105 C does not rise with temperature", atest_cold, atest_room, atest_hot));
        $display("test mode: atest %.4f V at -40 C, %.4f V at 27 C, %.4f V at 105 C", atest_cold, atest_room, atest_hot);

        // Back to normal mode at 27 C
        set_temperature(27.0);
        write(1'b0, 64);
        if (!(atest == 0.0))
            fail($sformatf("atest %.6f V back in normal mode, expected 0", atest));
        if (!(reference.icomp >= 0.0 && reference.icomp < ICOMP_ROOM_MAX))
            fail($sformatf("icomp %g A at 27 C, expected under %g A", reference.icomp, ICOMP_ROOM_MAX));
        if (!(vref == vref_at[64]))
            fail($sformatf("vref %.6f V at code 64 after test mode, %.6f V before", vref, vref_at[64]));
        $display("normal mode, 27 C: atest %.3f V, icomp %.3f nA", atest, reference.icomp * 1e9);

        // Monotonic over the directed codes at the temperature ends
        for (int end_index = 0; end_index < 2; end_index++) begin
            set_temperature(end_index == 0 ? -40.0 : 105.0);
            previous_code = -1;
            foreach (directed[index]) begin
                write(1'b0, directed[index]);
                if (previous_code >= 0 && !(vref > previous_vref))
                    fail($sformatf("vref %.6f V at code %0d not above %.6f V at code %0d, %.0f C",
                                   vref, directed[index], previous_vref, previous_code, temp));
                previous_code = directed[index];
                previous_vref = vref;
            end
            $display("monotonic at %.0f C: directed codes 0 to 127 rise, vref %.6f V at code 127", temp, vref);
        end

        // Reset after writes: outputs and the next read-back return to the reset word
        set_temperature(27.0);
        write(1'b1, 7'b0011001);
        reset_register();
        write_word(8'b0_0000111, old_word);
        $display("reset after a write: read back %s, outputs %s", word_text(old_word), word_text({test_en, trim}));

        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(10ms);
        $fatal(1, "tar_tb did not finish in 10 ms of simulated time");
    end

endmodule
