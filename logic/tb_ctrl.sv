// ----------------------------------------------------------------------------
// tb_ctrl.sv   self-checking testbench of the conversion control
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_ctrl;

    localparam real PERIOD = 1000.0;
    localparam real VTOP   = 1.18;

    // ---- rules under test ----
    // valid is low this long before and after every change of code or range_q
    localparam real GUARD          = PERIOD / 2 - 20.0;
    // enable to valid, en rising just after an edge
    localparam real EN_TO_VALID    = 8 * PERIOD;
    // busy and wake are low this long after the last rise of en and the fall of cont
    localparam real SLEEP_AFTER    = 9 * PERIOD;
    // codes strobed after cont falls
    localparam int  CODES_AFTER    = 3;
    // cont rising while asleep wakes the converter within this time
    localparam real CONT_TO_WAKE   = 3 * PERIOD + 20.0;
    // with cont high for STALE_AFTER, a code shown valid was strobed within CODE_AGE
    localparam real STALE_AFTER    = 4 * PERIOD;
    localparam real CODE_AGE       = 6 * PERIOD;
    // with cont high, valid is never low for longer than VALID_GAP, counted from the rise
    // of cont, the last change of vin or two periods after the release of reset at the
    // latest, because valid stays low while every strobe changes the code
    localparam real VALID_GAP      = 9 * PERIOD;
    // reader's window around its sampling edge in which a changing bit may resolve either way
    localparam real APERTURE       = 2.0;

    logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, range = 1'b0, cont = 1'b0;
    logic [15:1] q = '0;
    logic [3:0]  code;
    logic        range_q, valid, busy, wake, fine, strobe;

    ctrl dut (.clk, .rst_n, .en, .range, .cont, .q, .code, .range_q, .valid, .busy, .wake, .fine, .strobe);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Failure bookkeeping
    // ------------------------------------------------------------------------
    localparam int GROUPS = 24;
    localparam int KINDS  = 15;
    localparam int K_CHECK = 0, K_STROBE_ASLEEP = 1, K_WAKE_GLITCH = 2, K_CHANGE_WHILE_VALID = 3,
                   K_VALID_TOO_SOON = 4, K_WRONG_CODE = 5, K_WRONG_RANGE = 6, K_VALID_WITHOUT_STROBE = 7,
                   K_STALE = 8, K_NO_VALID = 9, K_AWAKE = 10, K_UNKNOWN = 11, K_READER = 12, K_TIMEOUT = 13,
                   K_SLEEP_IN_CONT = 14;

    string kind_name [KINDS] = '{"check", "strobe while asleep", "wake glitch", "code changed near valid",
                                 "valid rose too soon after a change", "wrong code", "wrong range",
                                 "valid without a strobe", "stale code in cont", "valid low too long in cont",
                                 "awake after the requests ended", "unknown output", "reader",
                                 "time-out", "wake fell in cont"};
    string group_name [GROUPS];
    int    counts [GROUPS][KINDS];
    int    failures = 0;
    int    group = 0;
    string detail = "";

    task automatic fail(input int kind, input string what);
        failures++;
        counts[group][kind]++;
        if (counts[group][kind] <= 3)
            $display("FAIL %0t [%s%s%s] %s: %s", $time, group_name[group], detail == "" ? "" : ", ", detail,
                     kind_name[kind], what);
    endtask

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) fail(K_CHECK, what);
    endtask

    int    cases = 0;

    task automatic begin_case(input string name);
        detail = name;
        cases++;
    endtask

    task automatic begin_group(input int index, input string name);
        group = index;
        group_name[index] = name;
        detail = "";
    endtask

    // ------------------------------------------------------------------------
    // Front-end model
    // ------------------------------------------------------------------------
    real         vin = 0.0;
    logic [15:1] bubble = '0;
    int          strobes = 0;

    // every strobe: rise time, the ideal code of vin at it, its range and whether a bubble was set
    localparam int LOG = 60000;
    real  strobe_time  [LOG];
    int   strobe_code  [LOG];
    logic strobe_range [LOG];
    logic strobe_bubble[LOG];

    function automatic real threshold(input int k, input logic in_fine);
        return in_fine ? VTOP * (16 + k) / 32.0 : VTOP * (2 * k) / 32.0;
    endfunction

    function automatic int ideal_code(input real level, input logic in_fine);
        int count = 0;
        for (int k = 1; k <= 15; k++) if (level > threshold(k, in_fine)) count++;
        return count;
    endfunction

    function automatic real centre(input int value, input logic in_fine);
        return in_fine ? VTOP / 2.0 + VTOP * (value + 0.5) / 32.0 : VTOP * (value + 0.5) / 16.0;
    endfunction

    // Each comparator resolves on the strobe's rising edge and its SR latch holds q until the next.
    always @(posedge strobe) begin
        for (int k = 1; k <= 15; k++) q[k] <= (vin > threshold(k, fine)) ^ bubble[k];
        if (strobes < LOG) begin
            strobe_time[strobes]   = $realtime;
            strobe_code[strobes]   = ideal_code(vin, fine);
            strobe_range[strobes]  = fine;
            strobe_bubble[strobes] = |bubble;
        end
        strobes++;
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    real last_posedge = 0.0;
    always @(posedge clk) last_posedge = $realtime;

    // The code at an instant belongs to the last strobe that rose a full period
    // before the last rising edge, because a strobe's decisions are registered
    // at the next edge.
    function automatic int shown_strobe();
        for (int index = (strobes < LOG ? strobes : LOG) - 1; index >= 0; index--)
            if (strobe_time[index] <= last_posedge - 0.75 * PERIOD) return index;
        return -1;
    endfunction

    real reset_released = 0.0, valid_fell = 0.0, word_changed = -1.0e9, wake_rose = 0.0, wake_fell = 0.0;
    real en_rose = -1.0e9, cont_rose = -1.0e9, cont_fell = -1.0e9, valid_seen = 0.0, valid_rose = 0.0;
    real vin_changed = 0.0;

    always @(posedge rst_n) reset_released = $realtime;
    always @(posedge en)    en_rose = $realtime;
    always @(posedge cont)  cont_rose = $realtime;
    always @(negedge cont)  cont_fell = $realtime;
    always @(vin)           vin_changed = $realtime;

    // a strobe only while wake is high, judged after the edge
    always @(posedge strobe) begin
        #(PERIOD / 10);
        if (rst_n === 1'b1 && wake !== 1'b1) fail(K_STROBE_ASLEEP, "wake low 100 ns after a strobe rose");
    end

    // wake may fall at the edge that ends the last strobe, not before it
    always @(negedge strobe)
        if (rst_n === 1'b1 && wake !== 1'b1 && wake_fell < $realtime)
            fail(K_STROBE_ASLEEP, "wake low before a strobe fell");

    // wake has no pulse or gap shorter than a period
    always @(wake) begin
        if (rst_n === 1'b1 && $realtime > PERIOD) begin
            if (wake === 1'b0 && $realtime - wake_rose < PERIOD - 20.0)
                fail(K_WAKE_GLITCH, $sformatf("wake high for %0.0f ns", $realtime - wake_rose));
            if (wake === 1'b1 && $realtime - wake_fell < PERIOD - 20.0)
                fail(K_WAKE_GLITCH, $sformatf("wake low for %0.0f ns", $realtime - wake_fell));
            // cont passes a two-flop synchroniser, so wake may still fall within two periods of its rise
            if (wake === 1'b0 && cont === 1'b1 && $realtime - cont_rose > 2 * PERIOD + 20.0)
                fail(K_SLEEP_IN_CONT, $sformatf("wake fell with cont high for %0.0f ns", $realtime - cont_rose));
        end
        if (wake === 1'b1) wake_rose = $realtime;
        if (wake === 1'b0) wake_fell = $realtime;
    end

    // Reading rule: code and range_q change only while valid is low, with valid
    // low for GUARD before and after each change. Reset is exempt.
    always @(negedge valid) valid_fell = $realtime;
    always @(posedge valid) valid_rose = $realtime;

    always @(code or range_q)
        if (rst_n === 1'b1 && $realtime > reset_released + 1.0) begin
            if (valid !== 1'b0)
                fail(K_CHANGE_WHILE_VALID, "code or range_q changed while valid was high");
            else if ($realtime - valid_fell < GUARD)
                fail(K_CHANGE_WHILE_VALID, $sformatf("code or range_q changed %0.0f ns after valid fell",
                                                     $realtime - valid_fell));
            word_changed = $realtime;
        end

    always @(posedge valid)
        if (rst_n === 1'b1 && $realtime - word_changed < GUARD)
            fail(K_VALID_TOO_SOON, $sformatf("valid rose %0.0f ns after code or range_q changed",
                                             $realtime - word_changed));

    function automatic real latest(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // fresh codes: a code shown valid whose strobe came after fresh_after
    real fresh_after = 1.0e12, fresh_rose = 0.0;
    int  fresh_seen = 0, fresh_index = -1, fresh_code = 0;
    logic fresh_range = 1'b0;

    task automatic sample_checks();
        int         index;
        real        now;
        logic [9:0] outputs;
        now = $realtime;
        if (rst_n !== 1'b1) return;
        outputs = {code, range_q, valid, busy, wake, fine, strobe};
        if ($isunknown(outputs) && now > reset_released + 10.0)
            fail(K_UNKNOWN, $sformatf("code=%b range_q=%b valid=%b busy=%b wake=%b fine=%b strobe=%b",
                                      code, range_q, valid, busy, wake, fine, strobe));
        index = shown_strobe();
        if (valid === 1'b1) begin
            valid_seen = now;
            if (index < 0) fail(K_VALID_WITHOUT_STROBE, "valid high before any strobe");
            else begin
                int error;
                error = int'(code) - strobe_code[index];
                if (range_q !== strobe_range[index])
                    fail(K_WRONG_RANGE, $sformatf("valid code in range %0b, strobed in range %0b",
                                                  range_q, strobe_range[index]));
                else if (strobe_bubble[index] ? (error > 1 || error < -1) : (error != 0))
                    fail(K_WRONG_CODE, $sformatf("code %0d, expected %0d at its strobe", code, strobe_code[index]));
                if (cont === 1'b1 && now - cont_rose >= STALE_AFTER && now - strobe_time[index] > CODE_AGE)
                    fail(K_STALE, $sformatf("code strobed %0.0f ns ago shown valid in cont",
                                            now - strobe_time[index]));
                if (index != fresh_index && strobe_time[index] > fresh_after) begin
                    fresh_seen++;
                    fresh_index = index;
                    fresh_code  = code;
                    fresh_range = range_q;
                    fresh_rose  = valid_rose;
                end
            end
        end else if (cont === 1'b1 && now - latest(latest(latest(valid_seen, cont_rose), vin_changed),
                                                   reset_released + 2 * PERIOD) > VALID_GAP) begin
            fail(K_NO_VALID, $sformatf("valid low for %0.0f ns in cont", now - valid_seen));
            valid_seen = now;
        end
        if (cont === 1'b0 && now - cont_fell > SLEEP_AFTER && now - en_rose > SLEEP_AFTER
            && now - reset_released > SLEEP_AFTER && (busy !== 1'b0 || wake !== 1'b0))
            fail(K_AWAKE, $sformatf("busy %b wake %b, %0.0f ns after the last request", busy, wake,
                                    now - (en_rose > cont_fell ? en_rose : cont_fell)));
    endtask

    always @(posedge clk) begin
        #(PERIOD / 4);
        sample_checks();
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        sample_checks();
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    task automatic after_edge(input int edges, input real delay);
        repeat (edges) @(posedge clk);
        #(delay);
    endtask

    task automatic wait_until(input real when);
        if (when > $realtime) #(when - $realtime);
    endtask

    // Waits for busy to rise; cycle_zero is the clock edge at which it rose.
    real cycle_zero = 0.0;

    task automatic wait_busy(input real limit, output bit risen);
        risen = 1'b0;
        if (busy === 1'b1) begin
            risen = 1'b1;
            cycle_zero = last_posedge;
            return;
        end
        fork
            begin
                @(posedge busy);
                risen = 1'b1;
            end
            #(limit);
        join_any
        disable fork;
        cycle_zero = last_posedge;
    endtask

    // Waits for a code shown valid whose strobe came after `after`; fresh_rose
    // is the rise of valid that showed it.
    task automatic wait_fresh(input real after, input real limit, output bit found);
        real give_up;
        fresh_after = after;
        fresh_seen  = 0;
        fresh_index = -1;
        give_up = $realtime + limit;
        while (fresh_seen == 0 && $realtime < give_up) #(PERIOD / 4);
        found = fresh_seen > 0;
    endtask

    // As wait_fresh, with the limit counted from the later of now and the last change of vin,
    // because in cont valid stays low while every strobe changes the code.
    task automatic wait_fresh_steady(input real after, input real limit, output bit found);
        real give_up;
        give_up = $realtime + 100 * PERIOD;
        found = 1'b0;
        while (!found && $realtime < give_up) begin
            wait_fresh(after, limit, found);
            if (!found && $realtime - vin_changed >= limit) return;
        end
    endtask

    // Waits for a fresh code in one range, passing over codes in the other.
    task automatic wait_fresh_in(input logic level, input real after, input real limit, output bit found);
        real give_up;
        give_up = $realtime + limit;
        found = 1'b0;
        while (!found && $realtime < give_up) begin
            wait_fresh(after, give_up - $realtime, found);
            if (found && fresh_range !== level) begin
                after = strobe_time[fresh_index];
                found = 1'b0;
            end
        end
    endtask

    // en and cont low; the converter must fall asleep and stay quiet for four periods.
    task automatic go_asleep(input string what);
        real t_end, quiet_from;
        int  strobes_before;
        en   = 1'b0;
        cont = 1'b0;
        t_end = $realtime + SLEEP_AFTER + 4 * PERIOD;
        quiet_from = $realtime;
        strobes_before = strobes;
        while ($realtime - quiet_from < 4 * PERIOD && $realtime < t_end) begin
            #(PERIOD / 4);
            if (busy !== 1'b0 || wake !== 1'b0 || strobe !== 1'b0 || strobes != strobes_before) begin
                quiet_from = $realtime;
                strobes_before = strobes;
            end
        end
        if ($realtime - quiet_from < 4 * PERIOD) fail(K_AWAKE, $sformatf("%s: not asleep", what));
        bubble = '0;
    endtask

    // Starts a single conversion with en raised just after an edge.
    task automatic start_single(output bit risen);
        after_edge(1, 20.0);
        en = 1'b1;
        wait_busy(4 * PERIOD, risen);
        if (!risen) fail(K_TIMEOUT, "no conversion after en");
    endtask

    // Starts a continuous wake with cont high ahead of an en rise.
    task automatic start_cont(output bit risen);
        after_edge(1, 20.0);
        cont = 1'b1;
        after_edge(1, 20.0);
        en = 1'b1;
        wait_busy(4 * PERIOD, risen);
        if (!risen) fail(K_TIMEOUT, "no wake with cont and en");
    endtask

    // A continuous wake in the full range, then a change to the fine range 9 edges in, at
    // an offset that moves with the phase index; cycle_zero is the restart's edge.
    task automatic start_range_restart(input int p);
        bit ok;
        range = 1'b0;
        start_cont(ok);
        en = 1'b0;
        after_edge(9, 20.0 + 37.0 * p);
        range = 1'b1;
        wait_fine(1'b1, 10 * PERIOD, ok);
        if (!ok) fail(K_TIMEOUT, "no restart after the range change");
    endtask

    // Sleep after cont fell, with no more than CODES_AFTER strobes on the way.
    task automatic sleep_counting_codes();
        int strobes_at;
        strobes_at = strobes;
        go_asleep("after cont fell");
        if (strobes - strobes_at > CODES_AFTER)
            fail(K_CHECK, $sformatf("%0d strobes after cont fell", strobes - strobes_at));
    endtask

    // Waits in cont for a range change to reach fine; cycle_zero is its edge.
    task automatic wait_fine(input logic level, input real limit, output bit changed);
        real give_up;
        give_up = $realtime + limit;
        while (fine !== level && $realtime < give_up) #(PERIOD / 20);
        changed = fine === level;
        cycle_zero = last_posedge;
    endtask

    // ---- vin in motion ----
    bit vin_moving = 1'b0;
    int seed = 17;

    function automatic real random_level();
        return VTOP * (($unsigned($random(seed)) % 1100) - 30) / 1000.0;
    endfunction

    initial forever begin
        #(200.0 + ($unsigned($random(seed)) % 2500));
        if (vin_moving) vin = random_level();
    end

    // One single-shot conversion with en raised just after an edge; returns the code.
    task automatic convert(input real level, input logic in_range, input logic [15:1] flips);
        real t_en;
        int  strobes_before;
        vin    = level;
        range  = in_range;
        bubble = flips;
        strobes_before = strobes;
        after_edge(1, 20.0);
        en   = 1'b1;
        t_en = $realtime;
        fork
            begin
                wait (busy === 1'b1);
                #(PERIOD);
                check(valid === 1'b0, "valid still high a period after cycle 0");
                wait (valid === 1'b1);
            end
            begin
                #(12 * PERIOD);
            end
        join_any
        disable fork;
        #(5.0);
        check(valid === 1'b1, "no valid code within 12 us");
        check($realtime - t_en <= EN_TO_VALID + 10.0, $sformatf("enable to valid %0.0f ns", $realtime - t_en));
        check(code == ideal_code(level, in_range) || (|flips), $sformatf("code %0d at %0.3f V, range %0b", code, level, in_range));
        check(range_q === in_range, "range_q differs from the range at en");
        after_edge(1, 600.0);
        check(busy === 1'b0 && wake === 1'b0, "still awake after the code");
        check(strobes - strobes_before == 1, $sformatf("%0d strobes in one conversion", strobes - strobes_before));
        en = 1'b0;
        bubble = '0;
        after_edge(2, 20.0);
    endtask

    // ------------------------------------------------------------------------
    // Reader on its own clock
    // ------------------------------------------------------------------------
    // It samples valid, code and range_q on the same edge through equal
    // two-flop synchronisers, so each sample is judged as taken. A bit that
    // changes within APERTURE of the edge resolves either way.
    real bit_changed [6] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9, -1.0e9, -1.0e9};
    logic [5:0] word;
    assign word = {valid, range_q, code};

    for (genvar b = 0; b < 6; b++) begin : changes
        always @(word[b]) bit_changed[b] = $realtime;
    end

    int reader_kept [6], reader_false [6], reader_samples [6];

    task automatic run_reader(input int index, input real period, input real offset, input real duration);
        real  t_end, t_sample;
        int   shown, local_seed;
        logic [5:0] held, sampled;
        local_seed = 101 + index;
        t_end = $realtime + duration;
        #(offset);
        while ($realtime < t_end) begin
            t_sample = $realtime;
            held = word;
            shown = shown_strobe();
            #(APERTURE);
            for (int b = 0; b < 6; b++)
                sampled[b] = bit_changed[b] >= t_sample - APERTURE ? $random(local_seed) & 1 : held[b];
            reader_samples[index]++;
            if (sampled[5] === 1'b1) begin
                reader_kept[index]++;
                if (shown < 0 || sampled[4] !== strobe_range[shown]
                    || (!strobe_bubble[shown] && int'(sampled[3:0]) != strobe_code[shown])) begin
                    reader_false[index]++;
                    if (reader_false[index] <= 3)
                        $display("FAIL %0t [reader %0d] false code %0d range %0b kept, strobed %0d range %0b",
                                 $time, index, sampled[3:0], sampled[4], shown < 0 ? -1 : strobe_code[shown],
                                 shown < 0 ? 1'bx : strobe_range[shown]);
                end
            end
            #(period - APERTURE);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    localparam int PHASES = 4;
    real phase [PHASES] = '{0.02, 0.3, 0.6, 0.97};

    int  sleep_strobes;
    bit  ok, found;
    real t_mark;

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("tb_ctrl.vcd");
            $dumpvars(0, tb_ctrl);
        end
        for (int g = 0; g < GROUPS; g++) group_name[g] = "";

        // ==== directed cases ====
        begin_group(0, "directed");

        // reset with the clock running
        after_edge(3, 300.0);
        rst_n = 1'b1;
        after_edge(4, 20.0);
        check(busy === 1'b0 && valid === 1'b0 && strobe === 1'b0, "outputs after reset");

        // every centre of both ranges
        for (int v = 0; v < 16; v++) convert(centre(v, 1'b0), 1'b0, '0);
        for (int v = 0; v < 16; v++) convert(centre(v, 1'b1), 1'b1, '0);

        // bubbles at both ends of the thermometer
        convert(centre(3, 1'b0), 1'b0, 15'b100000000000000);
        convert(centre(12, 1'b1), 1'b1, 15'b000000000000001);
        convert(centre(7, 1'b0), 1'b0, 15'b000000001000000);

        // asleep: no strobe for 20 us
        sleep_strobes = strobes;
        #(20 * PERIOD);
        check(strobes == sleep_strobes, "strobe while asleep");
        check(wake === 1'b0, "awake without en");

        // range toggled just after the sampling edge (cycle 0)
        vin = centre(9, 1'b0);
        range = 1'b1;
        start_single(ok);
        #(20.0);
        range = 1'b0;
        wait_fresh(cycle_zero, 9 * PERIOD, found);
        check(found && range_q === 1'b1, "range toggled after cycle 0 changed the conversion's range");
        go_asleep("range at cycle 0");

        // an en glitch between falling edges starts nothing
        after_edge(1, 600.0);
        en = 1'b1;
        #(200.0);
        en = 1'b0;
        after_edge(6, 20.0);
        check(busy === 1'b0, "en glitch between edges started a conversion");

        // a short en across a falling edge starts exactly one conversion
        sleep_strobes = strobes;
        after_edge(1, 400.0);
        en = 1'b1;
        #(200.0);
        en = 1'b0;
        after_edge(12, 20.0);
        check(strobes - sleep_strobes == 1, "short en did not give exactly one conversion");
        check(valid === 1'b1 && busy === 1'b0, "short en left no code");

        // en toggled during a conversion is ignored
        sleep_strobes = strobes;
        vin = centre(5, 1'b1);
        range = 1'b1;
        after_edge(1, 20.0);
        en = 1'b1;
        after_edge(4, 20.0);
        en = 1'b0;
        after_edge(1, 20.0);
        en = 1'b1;
        after_edge(12, 20.0);
        check(strobes - sleep_strobes == 1, "en during a conversion started another");
        en = 1'b0;
        after_edge(3, 20.0);

        // cont: codes follow vin, then a range change
        vin = centre(0, 1'b0);
        range = 1'b0;
        start_cont(ok);
        for (int v = 0; v < 16; v++) begin
            @(negedge clk);
            vin = centre(v, 1'b0);
            wait_fresh($realtime, 8 * PERIOD, found);
            check(found && fresh_code == v && fresh_range === 1'b0,
                  $sformatf("cont full code %0d, expected %0d", fresh_code, v));
        end
        @(negedge clk);
        range = 1'b1;
        vin = centre(6, 1'b1);
        wait_fine(1'b1, 8 * PERIOD, ok);
        check(ok, "fine did not follow range in cont");
        sleep_strobes = strobes;
        wait_until(cycle_zero + 3 * PERIOD + 20.0);
        check(strobes == sleep_strobes, "strobe within three cycles of a range change");
        wait_until(cycle_zero + 4 * PERIOD + 20.0);
        check(strobe === 1'b1, "no strobe four cycles after a range change");
        wait_fresh(cycle_zero, 4 * PERIOD, found);
        check(found && fresh_code == 6 && fresh_range === 1'b1, "first code after a range change");
        for (int v = 0; v < 16; v++) begin
            @(negedge clk);
            vin = centre(v, 1'b1);
            wait_fresh($realtime, 8 * PERIOD, found);
            check(found && fresh_code == v && fresh_range === 1'b1,
                  $sformatf("cont fine code %0d, expected %0d", fresh_code, v));
        end
        go_asleep("leaving cont");

        // reset during a conversion
        vin = centre(4, 1'b0);
        range = 1'b0;
        after_edge(1, 20.0);
        en = 1'b1;
        after_edge(5, 300.0);
        rst_n = 1'b0;
        #(10.0);
        check(busy === 1'b0 && wake === 1'b0 && valid === 1'b0 && code === 4'd0, "outputs not cleared by reset");
        after_edge(2, 20.0);
        rst_n = 1'b1;
        en = 1'b0;
        after_edge(6, 20.0);
        check(busy === 1'b0 && strobe === 1'b0, "awake after reset");
        convert(centre(4, 1'b0), 1'b0, '0);

        // ==== sweeps of every input change against the sequence ====
        vin_moving = 1'b1;

        // cont rising in each cycle of a single conversion
        begin_group(1, "cont rising in a single conversion");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_single(ok);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                cont = 1'b1;
                t_mark = $realtime;
                after_edge(2, 20.0);
                en = 1'b0;
                wait_fresh(t_mark, 10 * PERIOD, found);
                if (!found) fail(K_CHECK, "no code strobed after cont rose");
                // cont seen just after the capture puts the converter to sleep for a period first
                wait_fresh(fresh_index < 0 ? t_mark : strobe_time[fresh_index], 8 * PERIOD, found);
                if (!found) fail(K_CHECK, "no second code in cont");
                go_asleep("after cont");
            end

        // a cont pulse in each cycle of a single conversion
        begin_group(2, "cont pulse in a single conversion");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_single(ok);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                cont = 1'b1;
                #(PERIOD);
                cont = 1'b0;
                en = 1'b0;
                go_asleep("after a cont pulse");
            end

        // cont rising while asleep, at every phase
        begin_group(3, "cont rising while asleep");
        for (int p = 0; p < 8; p++) begin
            begin_case($sformatf("phase %0.3f", 0.01 + p / 8.0));
            after_edge(1, (0.01 + p / 8.0) * PERIOD);
            cont = 1'b1;
            t_mark = $realtime;
            wait_busy(CONT_TO_WAKE, ok);
            if (!ok) fail(K_CHECK, "cont rising while asleep did not wake the converter");
            wait_fresh(t_mark, 10 * PERIOD, found);
            if (!found) fail(K_CHECK, "no code after cont rose while asleep");
            go_asleep("after cont");
        end

        // short cont pulses while asleep
        begin_group(4, "cont pulse while asleep");
        for (int w = 1; w <= 3; w++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("%0.1f periods at %0.2f", w / 2.0, phase[p]));
                after_edge(1, phase[p] * PERIOD);
                cont = 1'b1;
                #(w * PERIOD / 2);
                cont = 1'b0;
                go_asleep("after a cont pulse");
            end

        // cont falling in each cycle of a continuous wake
        begin_group(5, "cont falling in a continuous wake");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_cont(ok);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                cont = 1'b0;
                en = 1'b0;
                sleep_counting_codes();
            end

        // cont falling in each cycle of the restart after a range change
        begin_group(6, "cont falling in a range restart");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_range_restart(p);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                cont = 1'b0;
                sleep_counting_codes();
                range = 1'b0;
            end

        // cont low for one and a half periods in each cycle of a range restart
        begin_group(7, "cont dip in a range restart");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_range_restart(p);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                cont = 1'b0;
                #(1.5 * PERIOD);
                cont = 1'b1;
                t_mark = $realtime;
                wait_fresh_in(1'b1, t_mark, 12 * PERIOD, found);
                if (!found) fail(K_CHECK, "no fine code after cont came back");
                go_asleep("after cont");
                range = 1'b0;
            end

        // range changing in each cycle of a single conversion
        begin_group(8, "range changing in a single conversion");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                range = p % 2;
                start_single(ok);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                range = ~range;
                wait_fresh(cycle_zero, 9 * PERIOD, found);
                if (!found) fail(K_CHECK, "no code");
                else if (fresh_range !== (p % 2)) fail(K_CHECK, "a range change after cycle 0 moved the code's range");
                go_asleep("after the conversion");
            end

        // range changing in each cycle of a continuous wake
        begin_group(9, "range changing in a continuous wake");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                range = p % 2;
                start_cont(ok);
                en = 1'b0;
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                range = ~range;
                t_mark = $realtime;
                wait_fresh_in(range, t_mark, 14 * PERIOD, found);
                if (!found) fail(K_CHECK, "no code in the new range");
                go_asleep("after cont");
            end

        // range changing again in each cycle of a range restart
        begin_group(10, "range changing in a range restart");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_range_restart(p);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                range = 1'b0;
                t_mark = $realtime;
                wait_fresh_in(1'b0, t_mark, 16 * PERIOD, found);
                if (!found) fail(K_CHECK, "no code in the range set last");
                go_asleep("after cont");
            end

        // en pulses of half a period at every phase
        begin_group(11, "en pulse of half a period");
        for (int p = 0; p < 20; p++) begin
            real start_phase;
            bit  straddles;
            start_phase = 0.025 + p / 20.0;
            begin_case($sformatf("phase %0.3f", start_phase));
            straddles = start_phase < 0.5;
            sleep_strobes = strobes;
            after_edge(1, start_phase * PERIOD);
            en = 1'b1;
            t_mark = $realtime;
            #(PERIOD / 2);
            en = 1'b0;
            if (straddles) begin
                wait_fresh(t_mark, EN_TO_VALID + PERIOD, found);
                if (!found || fresh_rose - t_mark > EN_TO_VALID)
                    fail(K_CHECK, "a pulse across an edge gave no code within 8 us");
            end
            go_asleep("after the pulse");
            if (strobes - sleep_strobes != straddles)
                fail(K_CHECK, $sformatf("%0d conversions for a pulse that %s an edge", strobes - sleep_strobes,
                                        straddles ? "straddles" : "straddles no"));
        end

        // en pulses of one period at every phase
        begin_group(12, "en pulse of one period");
        for (int p = 0; p < 10; p++) begin
            begin_case($sformatf("phase %0.3f", 0.05 + p / 10.0));
            sleep_strobes = strobes;
            after_edge(1, (0.05 + p / 10.0) * PERIOD);
            en = 1'b1;
            t_mark = $realtime;
            #(PERIOD);
            en = 1'b0;
            wait_fresh(t_mark, EN_TO_VALID + PERIOD, found);
            if (!found || fresh_rose - t_mark > EN_TO_VALID) fail(K_CHECK, "no code within 8 us");
            go_asleep("after the pulse");
            if (strobes - sleep_strobes != 1)
                fail(K_CHECK, $sformatf("%0d conversions for one pulse", strobes - sleep_strobes));
        end

        // en held high
        begin_group(13, "en held high");
        for (int p = 0; p < PHASES; p++) begin
            begin_case($sformatf("phase %0.2f", phase[p]));
            sleep_strobes = strobes;
            after_edge(1, phase[p] * PERIOD);
            en = 1'b1;
            t_mark = $realtime;
            wait_fresh(t_mark, EN_TO_VALID + PERIOD, found);
            if (!found || fresh_rose - t_mark > EN_TO_VALID) fail(K_CHECK, "no code within 8 us");
            #(SLEEP_AFTER);
            check(busy === 1'b0 && wake === 1'b0, "awake with en held high");
            #(20 * PERIOD);
            en = 1'b0;
            go_asleep("after en fell");
            if (strobes - sleep_strobes != 1)
                fail(K_CHECK, $sformatf("%0d conversions for en held high", strobes - sleep_strobes));
        end

        // en falling and rising again in each cycle of a conversion and just after it
        begin_group(14, "en edge while busy");
        for (int k = 0; k <= 8; k++)
            for (int p = 0; p < PHASES; p++) begin
                bit idle;
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                sleep_strobes = strobes;
                start_single(ok);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                en = 1'b0;
                #(1.2 * PERIOD);
                idle = busy === 1'b0;
                en = 1'b1;
                t_mark = $realtime;
                if (idle) begin
                    // a rise while busy is low must give a code strobed after it
                    wait_fresh(t_mark, EN_TO_VALID + PERIOD, found);
                    if (!found || fresh_rose - t_mark > EN_TO_VALID)
                        fail(K_CHECK, "no code within 8 us of a rise of en while busy was low");
                end
                #(2 * PERIOD);
                en = 1'b0;
                go_asleep("after the second rise");
                if (strobes - sleep_strobes < 1 + idle || strobes - sleep_strobes > 2)
                    fail(K_CHECK, $sformatf("%0d conversions, busy %s at the second rise",
                                            strobes - sleep_strobes, idle ? "low" : "high"));
            end

        // reset in each cycle of a single conversion, en held high across its release
        begin_group(15, "reset in a single conversion");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_single(ok);
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                rst_n = 1'b0;
                #(5.0);
                check({busy, wake, valid, strobe, code, range_q, fine} === '0, "outputs not cleared by reset");
                #(1.3 * PERIOD);
                rst_n = 1'b1;
                sleep_strobes = strobes;
                #(8 * PERIOD);
                check(busy === 1'b0 && strobes == sleep_strobes, "en held high across reset started a conversion");
                go_asleep("after reset");
            end

        // reset in each cycle of a continuous wake, cont held high across its release
        begin_group(16, "reset in a continuous wake");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_cont(ok);
                en = 1'b0;
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                rst_n = 1'b0;
                #(5.0);
                check({busy, wake, valid, strobe, code, range_q, fine} === '0, "outputs not cleared by reset");
                #(1.3 * PERIOD);
                rst_n = 1'b1;
                t_mark = $realtime;
                wait_fresh_steady(t_mark, 12 * PERIOD, found);
                if (!found) fail(K_CHECK, "cont held high across reset gave no code");
                go_asleep("after reset");
            end

        // cont low for one and a half periods in each cycle of a continuous wake
        begin_group(17, "cont dip in a continuous wake");
        for (int k = 0; k <= 7; k++)
            for (int p = 0; p < PHASES; p++) begin
                begin_case($sformatf("cycle %0d + %0.2f", k, phase[p]));
                start_cont(ok);
                en = 1'b0;
                wait_until(cycle_zero + (k + phase[p]) * PERIOD);
                cont = 1'b0;
                #(1.5 * PERIOD);
                cont = 1'b1;
                t_mark = $realtime;
                wait_fresh_steady(t_mark, 12 * PERIOD, found);
                if (!found) fail(K_CHECK, "no code after cont came back");
                go_asleep("after cont");
            end

        // ==== readers on their own clocks, cont with vin and range moving ====
        begin_group(18, "reader");
        range = 1'b0;
        start_cont(ok);
        en = 1'b0;
        fork
            run_reader(0, 1000.0 / 0.37, 0.0, 400 * PERIOD);
            run_reader(1, 1000.0 / 0.37, 1234.5, 400 * PERIOD);
            run_reader(2, 1000.0 / 1.3, 0.0, 400 * PERIOD);
            run_reader(3, 1000.0 / 1.3, 333.3, 400 * PERIOD);
            run_reader(4, 1000.0 / 7.0, 0.0, 400 * PERIOD);
            run_reader(5, 1000.0 / 7.0, 71.1, 400 * PERIOD);
            begin
                for (int r = 0; r < 9; r++) begin
                    #(41.3 * PERIOD);
                    range = ~range;
                end
            end
        join
        go_asleep("after the readers");
        for (int r = 0; r < 6; r++) begin
            $display("reader %0d: %0d samples, %0d kept, %0d false", r, reader_samples[r], reader_kept[r],
                     reader_false[r]);
            if (reader_false[r] > 0) begin
                failures += reader_false[r];
                counts[18][K_READER] += reader_false[r];
            end
            if (reader_kept[r] == 0) fail(K_READER, $sformatf("reader %0d kept no code", r));
        end

        // ==== summary ====
        for (int g = 0; g < GROUPS; g++)
            for (int k = 0; k < KINDS; k++)
                if (counts[g][k] > 0) $display("miss: %s: %s: %0d", group_name[g], kind_name[k], counts[g][k]);
        $display("sweep cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // runaway guard
    initial begin
        #(100_000_000.0);
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
