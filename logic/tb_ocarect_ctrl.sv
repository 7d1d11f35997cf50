// Control logic testbench
`timescale 1ns / 1ps

module tb_ocarect_ctrl;
    localparam real HALF = 36.873;
    localparam real SETTLE = 0.001;
    localparam int ACQUIRE = 100;

    // pwm in a half-cycle
    localparam int HIGH = 0, SKIP = 1, EARLY = 2, FALL = 3;

    logic ca = 0, cb = 0, pwm = 1, win_late = 0, trim_dn = 0;
    logic rst_n;
    logic ga, gb, saw_rst, light;

    ocarect_ctrl dut (.*);

    int failures = 0, checks = 0;
    int seed = 11;
    real late_delay = 2.0;
    int half_cycles = 0;
    real last_open = -HALF;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 10001) / 10000.0;
    endfunction

    // Model the analog side

    // Delay NOT saw_rst as the RC cell does
    always @(saw_rst) win_late <= #(late_delay) !saw_rst;

    // Model the sawtooth trim: no dn before it acquires, then every other window end
    int windows_since_reset = 0;
    int acquire_after = ACQUIRE;
    always @(negedge rst_n) windows_since_reset = 0;
    always @(posedge saw_rst) begin
        if (rst_n) begin
            windows_since_reset++;
            if (windows_since_reset >= acquire_after && windows_since_reset % 2 == acquire_after % 2)
                fork
                    dn_pulse(uniform(1.0, 3.0), uniform(3.5, 6.0));
                join_none
        end
    end

    task automatic dn_pulse(input real start, input real width);
        #(start) trim_dn = 1;
        #(width) trim_dn = 0;
    endtask

    // Wait for the next window start, half a carrier period after the last one
    task automatic next_window(input real lead);
        #(last_open + HALF - lead - $realtime);
    endtask

    // Drive one half-cycle: pwm settles outside the window, then the window opens
    task automatic half_cycle(input bit side_b, input real width, input int mode, input real fall_at);
        next_window(12.0);
        pwm = (mode != SKIP);
        next_window(0.0);
        last_open = $realtime;
        if (side_b) cb = 1; else ca = 1;
        fork
            begin
                if (mode == EARLY) begin
                    #(0.1) pwm = 0;
                end else if (mode == FALL) begin
                    #(fall_at) pwm = 0;
                end
            end
            begin
                #(width);
                if (side_b) cb = 0; else ca = 0;
            end
        join
        half_cycles++;
    endtask

    // Run half-cycles with a random width and pwm command
    task automatic run_mixed(input int count, input int skip_percent);
        int mode;
        real width;
        repeat (count) begin
            width = uniform(12.0, 18.0);
            case ($unsigned($random(seed)) % 100 < skip_percent ? 0 : 1 + $unsigned($random(seed)) % 4)
                0: mode = SKIP;
                1: mode = HIGH;
                2: mode = EARLY;
                default: mode = FALL;
            endcase
            half_cycle(half_cycles % 2, width, mode, uniform(0.05, 0.95) * width);
        end
    endtask

    task automatic run_mode(input int count, input int mode, input real fraction);
        real width;
        repeat (count) begin
            width = uniform(12.0, 18.0);
            half_cycle(half_cycles % 2, width, mode, fraction * width);
        end
    endtask

    // Reference model and checks

    bit run_ref = 0;
    always @(posedge trim_dn) if (rst_n) run_ref = 1;
    always @(negedge rst_n) run_ref = 0;

    // Side A and side B are checked alike, indexed 0 and 1
    real rise[2], pwm_fall[2], late_rise[2], window_fall[2], gate_rise[2];
    bit pwm_fell[2], expect_set[2], fired[2];
    real reset_fall = -1.0;
    bit light_was_low = 0, light_was_high = 0;
    int pulses = 0, pulses_early = 0, pulses_fall = 0, pulses_whole = 0, skips_checked = 0, held_off = 0;

    function automatic string gate_name(input int side);
        return side ? "gb" : "ga";
    endfunction

    task automatic window_opens(input int side, input logic other_gate);
        rise[side] = $realtime;
        pwm_fell[side] = 0;
        fired[side] = 0;
        expect_set[side] = pwm && run_ref && rst_n && other_gate !== 1;
        if (pwm && rst_n && !run_ref) held_off++;
    endtask

    task automatic gate_rises(input int side, input logic window);
        gate_rise[side] = $realtime;
        fired[side] = 1;
        check(window === 1, {gate_name(side), " rises outside its window"});
        check($realtime - rise[side] < SETTLE, {gate_name(side), " rises after the start of its window"});
        check(run_ref, {gate_name(side), " rises during the hold-off"});
        check(expect_set[side], {gate_name(side), " rises although pwm was low at the window start"});
    endtask

    task automatic gate_falls(input int side);
        real expected, width;
        width = $realtime - gate_rise[side];
        pulses++;
        if (reset_fall >= gate_rise[side]) begin
            check($realtime - reset_fall < SETTLE, {gate_name(side), " falls late after rst_n"});
            return;
        end
        if (pwm_fell[side]) begin
            expected = pwm_fall[side] > late_rise[side] ? pwm_fall[side] : late_rise[side];
            if (pwm_fall[side] - rise[side] < 0.5) pulses_early++; else pulses_fall++;
        end else begin
            expected = window_fall[side];
            pulses_whole++;
        end
        check($realtime - expected < SETTLE && expected - $realtime < SETTLE,
              $sformatf("%s falls at %0.3f ns, expected %0.3f ns", gate_name(side), $realtime, expected));
        check(width > late_delay - SETTLE,
              $sformatf("%s pulse of %0.3f ns is shorter than the delay", gate_name(side), width));
    endtask

    // Side A
    always @(posedge ca) begin
        window_opens(0, gb);
        #(SETTLE);
        check(ga === expect_set[0], $sformatf("ga is %b after the rise of ca, expected %b", ga, expect_set[0]));
        if (!expect_set[0]) skips_checked++;
    end
    always @(negedge pwm) if (ca) begin
        pwm_fell[0] = 1;
        pwm_fall[0] = $realtime;
    end
    always @(posedge win_late) if (ca) late_rise[0] = $realtime;
    always @(posedge ga) gate_rises(0, ca);
    always @(negedge ga) gate_falls(0);
    always @(negedge ca) begin
        window_fall[0] = $realtime;
        #(SETTLE) check(ga === 0, "ga is still on after the fall of ca");
    end

    // Side B
    always @(posedge cb) begin
        window_opens(1, ga);
        #(SETTLE);
        check(gb === expect_set[1], $sformatf("gb is %b after the rise of cb, expected %b", gb, expect_set[1]));
        if (!expect_set[1]) skips_checked++;
    end
    always @(negedge pwm) if (cb) begin
        pwm_fell[1] = 1;
        pwm_fall[1] = $realtime;
    end
    always @(posedge win_late) if (cb) late_rise[1] = $realtime;
    always @(posedge gb) gate_rises(1, cb);
    always @(negedge gb) gate_falls(1);
    always @(negedge cb) begin
        window_fall[1] = $realtime;
        #(SETTLE) check(gb === 0, "gb is still on after the fall of cb");
    end

    // Check that a clear waits for win_late and then follows pwm
    always @(posedge win_late) #(SETTLE) begin
        if (ca && !pwm) check(ga === 0, "ga stays on after win_late with pwm low");
        if (cb && !pwm) check(gb === 0, "gb stays on after win_late with pwm low");
    end
    always @(negedge pwm) #(SETTLE) begin
        if (win_late) check(ga === 0 && gb === 0, "a gate stays on after pwm fell with win_late high");
    end

    // Check the interlock
    always @(ga or gb) check(!(ga === 1 && gb === 1), "ga and gb are on together");

    // Check saw_rst after every input edge
    always @(ca or cb or rst_n) #(SETTLE)
        check(saw_rst === (!(ca || cb) || !rst_n), $sformatf("saw_rst is %b with ca %b cb %b rst_n %b", saw_rst, ca, cb, rst_n));

    // Check that reset clears the gates at once
    always @(negedge rst_n) begin
        reset_fall = $realtime;
        fired[0] = 0;
        fired[1] = 0;
        #(SETTLE);
        check(ga === 0 && gb === 0, "a gate stays on with rst_n low");
        check(light === 1, "light is low with rst_n low");
    end

    // Compare light with the last 16 half-cycles that the gates show
    bit [15:0] skipped = '1;
    always @(negedge rst_n) skipped = '1;
    task automatic window_closes(input bit fired);
        skipped = {skipped[14:0], !fired};
        #(0.5);
        check(light === (|skipped), $sformatf("light is %b, and %0d of the last 16 half-cycles were skipped",
                                              light, $countones(skipped)));
        if (light === 0) light_was_low = 1;
        if (light === 1) light_was_high = 1;
    endtask
    always @(negedge ca) window_closes(fired[0]);
    always @(negedge cb) window_closes(fired[1]);

    // Open an A window with pwm high and assert rst_n 5 ns into its pulse
    task automatic reset_during_pulse();
        if (half_cycles % 2) run_mode(1, HIGH, 0.0);
        next_window(12.0);
        pwm = 1;
        next_window(0.0);
        last_open = $realtime;
        ca = 1;
        #(5.0) check(ga === 1, "ga is off before the reset under test");
        rst_n = 0;
        #(10.0) ca = 0;
        half_cycles++;
    endtask

    // Open an A window during reset and release rst_n 4 ns into it
    task automatic release_in_window();
        if (half_cycles % 2) run_mode(1, HIGH, 0.0);
        next_window(12.0);
        pwm = 1;
        rst_n = 0;
        next_window(0.0);
        last_open = $realtime;
        ca = 1;
        #(4.0) rst_n = 1;
        #(8.0) ca = 0;
        half_cycles++;
    endtask

    // Open cb 1 ns after ca, as a clock recovery fault would, and expect the interlock to hold gb off.
    // The overlap must start before win_late rises, because after that the clear of B is still asserted when cb rises.
    // A skipped half-cycle goes first so that light is high in both the design and the reference.
    task automatic overlapping_windows();
        if (half_cycles % 2 == 0) run_mode(1, HIGH, 0.0);
        run_mode(1, SKIP, 0.0);
        next_window(12.0);
        pwm = 1;
        next_window(0.0);
        last_open = $realtime;
        ca = 1;
        #(1.0) check(ga === 1, "ga is off before the overlap under test");
        cb = 1;
        #(13.0) ca = 0;
        #(4.0) cb = 0;
        half_cycles += 2;
    endtask

    // Scenario
    initial begin
        $display("tb_ocarect_ctrl: power-up with the hold-off, %0d half-cycles before the trim acquires", ACQUIRE);
        rst_n = 0;
        #(30.0) rst_n = 1;
        run_mode(20, HIGH, 0.0);
        run_mixed(ACQUIRE - 30, 10);
        check(held_off > 0 && !run_ref, "the hold-off was not exercised");
        run_mode(12, HIGH, 0.0);
        check(run_ref, "the trim model never acquired");

        $display("tb_ocarect_ctrl: win_late delay %0.1f ns, mixed pwm", late_delay);
        run_mixed(200, 10);
        run_mode(20, HIGH, 0.0);
        run_mode(20, EARLY, 0.0);
        run_mode(20, FALL, 0.3);
        run_mode(3, SKIP, 0.0);
        run_mode(20, FALL, 0.48);

        late_delay = 1.5;
        $display("tb_ocarect_ctrl: win_late delay %0.1f ns, mixed pwm", late_delay);
        run_mixed(150, 10);
        run_mode(10, EARLY, 0.0);
        late_delay = 3.0;
        $display("tb_ocarect_ctrl: win_late delay %0.1f ns, mixed pwm", late_delay);
        run_mixed(150, 10);
        run_mode(10, EARLY, 0.0);
        late_delay = 2.0;

        $display("tb_ocarect_ctrl: overlapping windows");
        overlapping_windows();
        run_mode(4, HIGH, 0.0);

        $display("tb_ocarect_ctrl: reset in the middle of a pulse");
        acquire_after = 5;
        reset_during_pulse();
        run_mode(2, HIGH, 0.0);
        #(20.0) rst_n = 1;
        run_mixed(40, 5);

        $display("tb_ocarect_ctrl: reset released inside a window");
        release_in_window();
        run_mixed(40, 5);
        run_mode(20, HIGH, 0.0);

        #(HALF);
        check(light_was_low && light_was_high, "light never took both values");
        check(pulses_early > 20 && pulses_fall > 100 && pulses_whole > 50, "too few pulses of some kind");
        check(skips_checked > 50 && held_off > 50, "too few skipped half-cycles");
        $display("tb_ocarect_ctrl: %0d half-cycles, %0d pulses (%0d early, %0d by pwm, %0d whole window), %0d skips, %0d checks",
                 half_cycles, pulses, pulses_early, pulses_fall, pulses_whole, skips_checked, checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
