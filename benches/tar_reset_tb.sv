// Test-access register reset test

`timescale 1ns/1ps

module tar_reset_tb;

    // Tester timing, as in the register bench
    localparam real HALF_PERIOD = 10.0;
    localparam real DRIVE_DELAY = 2.0;
    localparam real GAP = 30.0;

    // Logic supply and power-on reset window
    localparam real VDDD_MIN = 1.08;
    localparam real VDDD_MAX = 1.32;
    localparam real DEFAULT_RELEASE = 0.7;
    localparam real WINDOW_LOW = 0.85;
    localparam real WINDOW_HIGH = 1.0;
    localparam real POR_HYSTERESIS = 0.05;
    localparam real LATE_RELEASE = 1.10;

    // Ramp of 1 mV every 10 ns, 0.1 V/us
    localparam real RAMP_STEP = 1.0e-3;
    localparam real RAMP_STEP_TIME = 10.0;

    localparam logic [7:0] RESET_WORD = 8'b0_1000000;
    localparam int PRINTED_REPORTS = 20;

    logic tck;
    logic tdi;
    logic tupd;
    logic tdo;
    logic test_en;
    logic [6:0] trim;
    logic por_n;
    logic tester_reset_n;
    logic trst_n;
    logic pin_test_en;
    logic [6:0] pin_trim;
    real vddd;
    real vdda;
    real temp;
    real vref;
    real atest;

    assign trst_n = por_n & tester_reset_n;

    tar register (
        .tck(tck), .trst_n(trst_n), .tdi(tdi), .tupd(tupd),
        .tdo(tdo), .test_en(test_en), .trim(trim)
    );

    // Level shifters' default: code 64 and test_en 0 until VDDD passes its release
    always @* begin
        if (vddd >= DEFAULT_RELEASE)
            {pin_test_en, pin_trim} = {test_en, trim};
        else
            {pin_test_en, pin_trim} = RESET_WORD;
    end

    arkgap reference (
        .vdda(vdda), .temp(temp), .trim(pin_trim), .test_en(pin_test_en),
        .vref(vref), .atest(atest)
    );

    int failures = 0;
    int unknown_outputs = 0;
    logic watching = 1'b0;
    logic [7:0] expected_shift;
    logic [7:0] expected_out;
    real por_release;
    real vref_reset;

    function automatic string word_text(input logic [7:0] word);
        return $sformatf("test_en %b code %0d", word[7], word[6:0]);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures + unknown_outputs <= PRINTED_REPORTS)
            $display("FAIL at %0t, VDDD %.3f V: %s", $realtime, vddd, what);
    endtask

    task automatic unknown(input string what, input string where);
        unknown_outputs++;
        if (failures + unknown_outputs <= PRINTED_REPORTS)
            $display("UNKNOWN at %0t, VDDD %.3f V: %s %s", $realtime, vddd, what, where);
    endtask

    // Unknown outputs: X or Z on the register, NaN from the model
    task automatic check_known(input string where);
        if ((^test_en) === 1'bx) unknown("test_en", where);
        if ((^trim) === 1'bx) unknown("trim", where);
        if ((^tdo) === 1'bx) unknown("tdo", where);
        if (vref != vref) unknown("vref is NaN", where);
        if (atest != atest) unknown("atest is NaN", where);
    endtask

    task automatic check_reset_values(input string where);
        check_known(where);
        if ({test_en, trim} !== RESET_WORD)
            fail($sformatf("outputs %s %s, expected %s", word_text({test_en, trim}), where, word_text(RESET_WORD)));
        if (tdo !== RESET_WORD[7])
            fail($sformatf("tdo %b %s, expected %b", tdo, where, RESET_WORD[7]));
    endtask

    // Any output change while watched must be known
    always @(test_en or trim or tdo) begin
        if (watching)
            check_known("on a change of the register's outputs");
    end

    always @(vref or atest) begin
        if (watching)
            check_known("on a change of the model's outputs");
    end

    // Power-on reset model: low from 0 V, released at por_release on the way up,
    // low again POR_HYSTERESIS below it on the way down
    task automatic set_vddd(input real volts);
        vddd = volts;
        if (vddd >= por_release)
            por_n = 1'b1;
        else if (vddd < por_release - POR_HYSTERESIS)
            por_n = 1'b0;
    endtask

    // Outputs during a ramp: the reset word under reset, else the last word written
    task automatic check_held(input string where);
        if (trst_n === 1'b0) begin
            expected_shift = RESET_WORD;
            expected_out = RESET_WORD;
        end
        check_known(where);
        if ({test_en, trim} !== expected_out)
            fail($sformatf("outputs %s %s, expected %s", word_text({test_en, trim}), where, word_text(expected_out)));
        if (tdo !== expected_shift[7])
            fail($sformatf("tdo %b %s, expected %b", tdo, where, expected_shift[7]));
        if ((vddd < DEFAULT_RELEASE || expected_out == RESET_WORD) && !(vref == vref_reset))
            fail($sformatf("vref %.6f V %s, %.6f V at the reset code", vref, where, vref_reset));
    endtask

    // Ramp with checks at every step
    task automatic ramp(input real target, output real released_at);
        int steps;
        real start;
        logic was_valid;
        start = vddd;
        steps = $rtoi((target > start ? target - start : start - target) / RAMP_STEP + 0.5);
        released_at = -1.0;
        for (int step = 1; step <= steps; step++) begin
            was_valid = vddd >= DEFAULT_RELEASE;
            set_vddd(start + (target - start) * step / steps);
            #(RAMP_STEP_TIME);
            if (trst_n === 1'b1 && released_at < 0.0)
                released_at = vddd;
            if (!was_valid && vddd >= DEFAULT_RELEASE && trst_n !== 1'b0)
                fail("trst_n is not low where the level shifters' default lets go");
            check_held("during the ramp");
        end
    endtask

    // Strobe at the falling edge, then one tester cycle
    task automatic strobe(input string where);
        check_known(where);
        if (tdo !== expected_shift[7])
            fail($sformatf("tdo %b %s, expected %b", tdo, where, expected_shift[7]));
        if ({test_en, trim} !== expected_out)
            fail($sformatf("outputs %s %s, expected %s", word_text({test_en, trim}), where, word_text(expected_out)));
    endtask

    task automatic cycle(input logic data, input logic update);
        strobe(update ? "before an update" : "during a shift");
        #(DRIVE_DELAY);
        tdi = data;
        tupd = update;
        #(HALF_PERIOD - DRIVE_DELAY) tck = 1'b1;
        if (trst_n === 1'b1) begin
            if (update)
                expected_out = expected_shift;
            else
                expected_shift = {expected_shift[6:0], data};
        end
        #(HALF_PERIOD) tck = 1'b0;
    endtask

    // One cycle with the tester's reset asserted and released at the given times into it
    task automatic interrupted_cycle(input logic data, input logic update, input real assert_at, input real release_at);
        strobe("before the interrupted cycle");
        fork
            begin
                #(DRIVE_DELAY);
                tdi = data;
                tupd = update;
                #(HALF_PERIOD - DRIVE_DELAY) tck = 1'b1;
                #(HALF_PERIOD) tck = 1'b0;
            end
            begin
                #(assert_at) tester_reset_n = 1'b0;
                #(1.0) check_reset_values("1 ns after trst_n fell");
            end
            begin
                #(release_at) tester_reset_n = 1'b1;
            end
        join
        expected_shift = RESET_WORD;
        expected_out = RESET_WORD;
        check_reset_values("after trst_n rose");
        tupd = 1'b0;
        #(GAP);
    endtask

    // Eight shifts and one update; the old word comes out on tdo
    task automatic write_word(input logic [7:0] word, output logic [7:0] old_word);
        logic [7:0] held;
        held = expected_shift;
        for (int position = 7; position >= 0; position--) begin
            old_word[position] = tdo;
            cycle(word[position], 1'b0);
        end
        cycle(1'b0, 1'b1);
        tupd = 1'b0;
        #(GAP);
        check_known("after an update");
        if (trst_n === 1'b1) begin
            if (old_word !== held)
                fail($sformatf("read back %s through tdo, expected %s", word_text(old_word), word_text(held)));
            if ({test_en, trim} !== word)
                fail($sformatf("outputs %s after the update, written %s", word_text({test_en, trim}), word_text(word)));
        end
    endtask

    // Write that must land and reach the model
    task automatic checked_write(input logic [7:0] word, input logic [7:0] read_back, input string where);
        logic [7:0] old_word;
        write_word(word, old_word);
        if (old_word !== read_back)
            fail($sformatf("read back %s %s, expected %s", word_text(old_word), where, word_text(read_back)));
        if (word[6:0] != 64 && !(vref != vref_reset))
            fail($sformatf("vref still at the reset code's %.6f V after writing %s", vref, word_text(word)));
        $display("  write %s: outputs %s, read back %s, vref %.6f V",
                 where, word_text({test_en, trim}), word_text(old_word), vref);
    endtask

    initial begin : run
        real releases [3];
        real supplies [2];
        real released_at;
        real ignored;
        logic [7:0] old_word;

        $timeformat(-9, 0, " ns", 0);
        releases = '{WINDOW_LOW, (WINDOW_LOW + WINDOW_HIGH) / 2.0, WINDOW_HIGH};
        supplies = '{VDDD_MIN, VDDD_MAX};
        tck = 1'b0;
        tdi = 1'b0;
        tupd = 1'b0;
        tester_reset_n = 1'b1;
        vdda = 3.3;
        temp = 27.0;
        por_release = releases[0];

        // The supply starts at 1 ns, so that the register waits for its reset edge before the power-on reset falls
        #1;
        set_vddd(0.0);
        #(1.0);
        watching = 1'b1;
        vref_reset = vref;
        check_reset_values("at 0 V under the power-on reset");
        $display("start: VDDD 0 V, trst_n %b, outputs %s, tdo %b, vref %.6f V through the default",
                 trst_n, word_text({test_en, trim}), tdo, vref);

        // Power-up, writes and power-down for each release level and supply end
        foreach (releases[release_index]) begin
            foreach (supplies[supply_index]) begin
                por_release = releases[release_index];
                if (!(por_release > DEFAULT_RELEASE && por_release >= WINDOW_LOW && por_release <= WINDOW_HIGH && por_release < VDDD_MIN))
                    fail($sformatf("power-on reset release %.3f V outside its window", por_release));
                expected_shift = RESET_WORD;
                expected_out = RESET_WORD;
                ramp(supplies[supply_index], released_at);
                if (!(released_at >= por_release && released_at <= por_release + RAMP_STEP * 1.5))
                    fail($sformatf("trst_n released at %.3f V, power-on reset set to %.3f V", released_at, por_release));
                $display("power-up to %.2f V: reset released at %.3f V, outputs %s, vref %.6f V, checked at every 1 mV step from 0 V",
                         vddd, released_at, word_text({test_en, trim}), vref);
                checked_write(8'b0_0100101, RESET_WORD, $sformatf("after release at %.2f V", vddd));
                checked_write(8'b1_1011010, 8'b0_0100101, $sformatf("after release at %.2f V", vddd));
                ramp(0.0, ignored);
                $display("power-down: reset from %.3f V down, outputs %s", por_release - POR_HYSTERESIS, word_text({test_en, trim}));
            end
        end

        // Reset in the middle of a shift and of an update, at the lowest supply
        por_release = WINDOW_HIGH;
        expected_shift = RESET_WORD;
        expected_out = RESET_WORD;
        ramp(VDDD_MIN, released_at);
        $display("interrupted writes at %.2f V, reset released at %.3f V", vddd, released_at);

        checked_write(8'b0_0101010, RESET_WORD, "before a reset in a shift");
        for (int position = 7; position >= 4; position--)
            cycle(position % 2, 1'b0);
        interrupted_cycle(1'b1, 1'b0, 5.0, 25.0);
        checked_write(8'b0_0001111, RESET_WORD, "after a reset in a shift, tck low");

        for (int position = 7; position >= 3; position--)
            cycle(position % 2 == 0, 1'b0);
        interrupted_cycle(1'b0, 1'b0, 13.0, 17.0);
        checked_write(8'b0_1110000, RESET_WORD, "after a reset in a shift, tck high");

        for (int position = 7; position >= 0; position--)
            cycle(1'b1, 1'b0);
        interrupted_cycle(1'b0, 1'b1, 5.0, 25.0);
        cycle(1'b0, 1'b1);
        tupd = 1'b0;
        #(GAP);
        check_reset_values("after an update that followed a reset");
        checked_write(8'b0_0110011, RESET_WORD, "after a reset before the update edge");

        for (int position = 7; position >= 0; position--)
            cycle(position < 4, 1'b0);
        interrupted_cycle(1'b0, 1'b1, 13.0, 25.0);
        checked_write(8'b0_1001100, RESET_WORD, "after a reset just after the update edge");

        ramp(0.0, ignored);

        // A reset released above the lowest supply holds the register: the bench must see the write fail
        por_release = LATE_RELEASE;
        expected_shift = RESET_WORD;
        expected_out = RESET_WORD;
        ramp(VDDD_MIN, released_at);
        write_word(8'b0_0000001, old_word);
        if (trst_n !== 1'b0 || {test_en, trim} !== RESET_WORD)
            fail($sformatf("with the reset released at %.2f V and VDDD at %.2f V the write took, outputs %s",
                           LATE_RELEASE, VDDD_MIN, word_text({test_en, trim})));
        $display("reset released at %.2f V, above VDDD %.2f V: trst_n %b, outputs %s after a write of code 1",
                 LATE_RELEASE, VDDD_MIN, trst_n, word_text({test_en, trim}));
        ramp(0.0, ignored);

        watching = 1'b0;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog
    initial begin
        #(10ms);
        $fatal(1, "tar_reset_tb did not finish in 10 ms of simulated time");
    end

endmodule
