// Directed testbench of trim_ctrl with a behavioural filter and phase_det
`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam real CLK_PERIOD = 62.5;
    localparam real TONE_PERIOD = 16.0 * CLK_PERIOD;
    localparam real CODE_RATIO = 1.04;
    localparam real Q_HIGH = 1.3066;
    localparam real Q_LOW = 0.5412;
    localparam real PI = 3.141592653589793;
    localparam real DEC_VALID_FROM = 100.0;
    localparam real DEC_VALID_TO = 130.0;
    localparam real AZ_HIGH_MIN = 400.0;
    localparam real SEARCH_US_LIMIT = 50.0;
    localparam int  SEARCH_CLK_LIMIT = 1200;

    localparam logic [3:0]  INIT_PERIODS = 4'd2;
    localparam logic [19:0] WAIT_PERIODS = {4'd2, 4'd2, 4'd1, 4'd1, 4'd1};
    localparam logic [3:0]  AMP_PERIODS = 4'd1;
    localparam logic [3:0]  ROUND_PERIODS = 4'd2;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       auto_sel = 1'b0;
    logic [4:0] code_pin = 5'b01010;
    logic       dec = 1'bx;
    logic       busy;
    logic       tone;
    logic       az;
    logic       latch;
    logic       amp;
    logic [4:0] code;
    logic [4:0] tcode;
    logic       found;

    trim_ctrl #(
        .INIT_PERIODS (INIT_PERIODS),
        .WAIT_PERIODS (WAIT_PERIODS),
        .AMP_PERIODS  (AMP_PERIODS),
        .ROUND_PERIODS (ROUND_PERIODS)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .auto_sel (auto_sel),
        .code_pin (code_pin),
        .dec      (dec),
        .busy     (busy),
        .tone     (tone),
        .az       (az),
        .latch    (latch),
        .amp      (amp),
        .code     (code),
        .tcode    (tcode),
        .found    (found)
    );

    always #(CLK_PERIOD / 2.0) if (clk_run) clk = ~clk;

    // results

    int  checks = 0;
    int  failures = 0;
    int  unknown_after_reset = 0;
    real search_us_min = 1.0e9;
    real search_us_max = 0.0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) begin
            $display("PASS  %s", what);
        end else begin
            failures++;
            $display("FAIL  %s", what);
        end
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b) < 0.001 && (b - a) < 0.001;
    endfunction

    function automatic real change_wait(input logic [4:0] changed);
        real periods = 0.0;
        for (int i = 0; i < 5; i++)
            if (changed[i] === 1'b1) periods = real'(WAIT_PERIODS[4*i +: 4]);
        return periods;
    endfunction

    // Behavioural filter and phase_det. The filter is a fourth-order Butterworth whose cutoff
    // meets the tone at code target and moves by CODE_RATIO a code. extra_lag delays every
    // harmonic as a split of the sections' w0 would, which moves both the phase search and the
    // amplitude peak. vout is taken per volt of tone step from the tone's odd harmonics up to
    // the 7th, each sample with the code in force at its own instant.

    real target = 10.0;
    real extra_lag = 0.0;
    bit  clipped = 1'b0;
    bit  scripted = 1'b0;
    real r_phase;
    real r_amp;

    function automatic real vout_at(input real code_value, input real cycles, input real lag_deg);
        real ratio;
        real x;
        real re;
        real gain;
        real angle;
        real sum = 0.0;

        ratio = CODE_RATIO ** (target - code_value);
        for (int n = 1; n <= 7; n += 2) begin
            x = n * ratio;
            re = 1.0 - x * x;
            gain = 1.0 / $sqrt((re * re + (x / Q_HIGH) ** 2) * (re * re + (x / Q_LOW) ** 2));
            angle = 2.0 * PI * n * cycles - n * lag_deg * PI / 180.0
                    - $atan2(x / Q_HIGH, re) - $atan2(x / Q_LOW, re);
            sum += gain / n * $sin(angle);
        end
        return 2.0 / PI * sum;
    endfunction

    // the two thresholds, set with the cutoff on the tone and the nominal instants
    task automatic set_thresholds;
        real saved = target;

        target = 0.0;
        r_phase = vout_at(0.0, 9.0 / 16.0, 0.0) - vout_at(0.0, 1.0 / 16.0, 0.0);
        r_amp = vout_at(0.0, 12.0 / 16.0, 0.0) - vout_at(0.0, 4.0 / 16.0, 0.0);
        target = saved;
    endtask

    // Reference of the search. It follows the windows as they close and gives the codes,
    // instants and amp that the next window must have.

    typedef enum {REF_PHASE, REF_DECIDE, REF_ROUND, REF_END} ref_mode_t;

    ref_mode_t  ref_mode;
    logic [4:0] ref_trial;
    logic [4:0] ref_probe;
    logic [4:0] ref_lo;
    logic [4:0] ref_tcode;
    logic [4:0] landed;
    int         ref_pair;
    int         ref_steps;
    bit         ref_decided;
    bit         ref_first_high;
    bit         ref_found;

    function automatic logic [4:0] ref_other;
        return (ref_trial == ref_lo) ? ref_lo + 5'd1 : ref_lo;
    endfunction

    task automatic ref_reset;
        ref_mode = REF_PHASE;
        ref_trial = 5'b10000;
        ref_probe = 5'b10000;
        ref_lo = 5'd0;
        ref_tcode = 5'bx;
        landed = 5'bx;
        ref_pair = 0;
        ref_steps = 0;
        ref_decided = 1'b0;
        ref_first_high = 1'b0;
        ref_found = 1'b0;
    endtask

    task automatic ref_advance(input logic decision);
        bit high = !decision;

        case (ref_mode)
            REF_PHASE: begin
                if (!decision) ref_trial = ref_trial & ~ref_probe;
                ref_probe = ref_probe >> 1;
                ref_trial = ref_trial | ref_probe;
                if (ref_probe == 5'd0) begin
                    ref_mode = REF_DECIDE;
                    landed = ref_trial;
                end
            end
            REF_DECIDE: begin
                if (!high && ref_pair < 2) begin
                    ref_pair++;
                end else begin
                    ref_pair = 0;
                    if (ref_decided && high != ref_first_high) begin
                        ref_lo = high ? ref_trial - 5'd1 : ref_trial;
                        ref_mode = REF_ROUND;
                    end else if (ref_steps == 4 || (high && ref_trial == 5'd0)
                                 || (!high && ref_trial == 5'd31)) begin
                        ref_tcode = ref_trial;
                        ref_found = 1'b0;
                        ref_mode = REF_END;
                    end else begin
                        ref_trial = high ? ref_trial - 5'd1 : ref_trial + 5'd1;
                        ref_steps++;
                        ref_decided = 1'b1;
                        ref_first_high = high;
                    end
                end
            end
            REF_ROUND: begin
                ref_trial = ref_other();
                if (!decision || ref_pair == 2) begin
                    ref_tcode = decision ? ref_lo + 5'd1 : ref_lo;
                    ref_found = 1'b1;
                    ref_mode = REF_END;
                end else begin
                    ref_pair++;
                end
            end
            default: ;
        endcase
    endtask

    // scripted phase_det that lands on SCRIPT_LAND, walks down to SCRIPT_LO and rounds up
    localparam logic [4:0] SCRIPT_LAND = 5'd11;
    localparam logic [4:0] SCRIPT_LO = 5'd7;

    function automatic logic scripted_answer;
        case (ref_mode)
            REF_PHASE:  return (SCRIPT_LAND & ref_probe) != 5'd0;
            REF_DECIDE: return ref_trial <= SCRIPT_LO || ref_pair != 2;
            default:    return 1'b1;
        endcase
    endfunction

    // event log of the current search

    real        time_clk = 0.0;
    real        time_code = 0.0;
    real        code_wait = 0.0;
    logic [4:0] code_last = 5'bx;
    real        time_busy_rise = 0.0;
    real        time_amp_rise = 0.0;
    real        time_tone_rise = 0.0;
    real        time_tone_fall = 0.0;
    real        time_az_rise = 0.0;
    real        time_latch = 0.0;
    real        time_tcode = 0.0;
    int         tcode_changes = 0;
    int         tcode_changes_idle = 0;
    int         code_changes = 0;
    int         amp_rises = 0;
    int         phase_windows = 0;
    int         amp_windows = 0;
    int         round_windows = 0;
    bit         protocol_ok = 1'b1;
    bit         sequence_ok = 1'b1;
    bit         settle_ok = 1'b1;
    bit         amp_ok = 1'b1;
    bit         found_ok = 1'b1;
    bit         busy_code_ok = 1'b1;
    bit         clocked_ok = 1'b1;
    bit         known_ok = 1'b1;
    bit         window_open = 1'b0;
    bit         window_latched = 1'b0;
    logic [4:0] code_az;
    real        cycles_az;
    logic       tone_az;
    logic       amp_az;
    int         offset_az;

    event round_switch;
    event walk_step;

    task automatic protocol_error(input string what);
        if (protocol_ok) $display("      first protocol error at %0.1f ns: %s", $realtime, what);
        protocol_ok = 1'b0;
    endtask

    task automatic sequence_error(input string what);
        if (sequence_ok) $display("      first sequence error at %0.1f ns: %s", $realtime, what);
        sequence_ok = 1'b0;
    endtask

    task automatic settle_error(input string what);
        if (settle_ok) $display("      first settling error at %0.1f ns: %s", $realtime, what);
        settle_ok = 1'b0;
    endtask

    function automatic int clk_count_since(input real then);
        return $rtoi(($realtime - then) / CLK_PERIOD + 0.5);
    endfunction

    always @(posedge clk) time_clk = $realtime;

    always @(code) begin
        code_wait = change_wait(code_last ^ code);
        code_last = code;
        time_code = $realtime;
        code_changes++;
        if (busy && rst_n && !near($realtime, time_clk)) clocked_ok = 1'b0;
        if (busy && rst_n && amp && !az && ref_mode == REF_ROUND) -> round_switch;
        if (busy && rst_n && amp && az && ref_mode == REF_DECIDE) -> walk_step;
    end

    always @(tcode) begin
        time_tcode = $realtime;
        tcode_changes++;
        if (!busy && rst_n) tcode_changes_idle++;
    end

    always @(busy or tone or az or latch or amp or found) begin
        if (rst_n && !near($realtime, time_clk)) clocked_ok = 1'b0;
    end

    always @(posedge busy) time_busy_rise = $realtime;

    // amp must change a clk or more after az rose, never on the same edge
    always @(amp) begin
        real time_amp;

        time_amp = $realtime;
        if (amp === 1'b1) begin
            time_amp_rise = time_amp;
            amp_rises++;
        end
        #(0.01);
        if (rst_n && (az !== 1'b1 || time_amp - time_az_rise < CLK_PERIOD - 0.001)) begin
            if (amp_ok) $display("      amp changes while az is low or rising at %0.1f ns", time_amp);
            amp_ok = 1'b0;
        end
    end

    always @(posedge tone) time_tone_rise = $realtime;
    always @(negedge tone) time_tone_fall = $realtime;

    // tone high for counts 0 to 7 from the clk that raises busy
    int clk_index = 0;

    always @(negedge clk) begin
        if (!busy) begin
            clk_index = 0;
        end else begin
            if (tone !== (clk_index % 16 < 8))
                protocol_error("tone is not high for counts 0 to 7 alone");
            clk_index++;
        end
    end

    // window opens: instant, spacing and settling
    // The az fall that comes with busy wakes phase_det; a window's falls come with no
    // wait left to count.
    always @(negedge az) begin
        if (busy && rst_n && dut.periods == '0) begin
            window_open = 1'b1;
            window_latched = 1'b0;
            code_az = code;
            cycles_az = ($realtime - time_tone_rise) / TONE_PERIOD;
            tone_az = tone;
            amp_az = amp;
            offset_az = clk_count_since(time_tone_fall);

            if (!near($realtime - time_tone_fall, offset_az * CLK_PERIOD))
                protocol_error("az falls off the clk grid");
            if (amp ? (offset_az < 3 || offset_az > 5) : offset_az != 1)
                protocol_error($sformatf("az falls %0d clk after the tone falls with amp %b",
                                         offset_az, amp));
            if ($realtime - time_az_rise < AZ_HIGH_MIN)
                protocol_error($sformatf("az high for %0.1f ns before a window",
                                         $realtime - time_az_rise));
            if ($realtime - time_code < code_wait * TONE_PERIOD)
                settle_error($sformatf("az %0.1f ns after a code change that asks %0.0f periods",
                                       $realtime - time_code, code_wait));
            if ($realtime - time_busy_rise < (INIT_PERIODS + WAIT_PERIODS[19:16]) * TONE_PERIOD)
                settle_error("first window before the wait after the start");
            if (amp && amp_windows == 0 && round_windows == 0
                && ($realtime - time_amp_rise < AMP_PERIODS * TONE_PERIOD
                    || $realtime - time_code < AMP_PERIODS * TONE_PERIOD))
                settle_error("first amplitude window too soon after amp or the code k");
        end
    end

    // window closes: check it against the reference, then answer as phase_det does
    always @(posedge latch) begin
        logic       decision;
        logic [4:0] expect_az;
        logic [4:0] expect_latch;
        bit         expect_amp;
        int         expect_offset;
        int         offset_latch;
        real        reading;

        time_latch = $realtime;
        window_latched = 1'b1;
        offset_latch = clk_count_since(time_tone_rise);
        if (!window_open || az)
            protocol_error("latch rises while az is high");
        if (!near($realtime - time_tone_rise, offset_latch * CLK_PERIOD) || offset_latch != offset_az)
            protocol_error($sformatf("latch rises %0d clk after the tone rises, az fell %0d after its fall",
                                     offset_latch, offset_az));
        if (amp !== amp_az)
            protocol_error("amp differs between az and latch");
        if ($realtime - time_code < code_wait * TONE_PERIOD)
            settle_error($sformatf("latch %0.1f ns after a code change that asks %0.0f periods",
                                   $realtime - time_code, code_wait));

        expect_az = ref_trial;
        expect_latch = ref_trial;
        expect_amp = 1'b1;
        expect_offset = 3 + ref_pair;
        case (ref_mode)
            REF_PHASE: begin
                expect_amp = 1'b0;
                expect_offset = 1;
                phase_windows++;
            end
            REF_DECIDE: amp_windows++;
            REF_ROUND: begin
                expect_latch = ref_other();
                round_windows++;
            end
            default: sequence_error("a window after the search should have ended");
        endcase
        if (code_az !== expect_az || code !== expect_latch || amp !== expect_amp
            || offset_latch != expect_offset)
            sequence_error($sformatf("window with codes %0d, %0d, amp %b, offset %0d; expected %0d, %0d, %b, %0d",
                                     code_az, code, amp, offset_latch,
                                     expect_az, expect_latch, expect_amp, expect_offset));

        reading = vout_at(real'(code), offset_latch / 16.0, extra_lag)
                  - vout_at(real'(code_az), cycles_az, extra_lag)
                  + (amp ? r_amp : r_phase) * (real'(tone) - real'(tone_az));
        decision = reading > 0.0;
        if (amp && clipped) decision = 1'b0;
        if (scripted) decision = scripted_answer();
        ref_advance(decision);

        dec = 1'bx;
        dec <= #(DEC_VALID_FROM) decision;
        dec <= #(DEC_VALID_TO) 1'bx;
    end

    always @(negedge latch) begin
        if (rst_n && !near($realtime - time_latch, CLK_PERIOD))
            protocol_error("latch is not one clk wide");
    end

    always @(posedge az) begin
        if (rst_n && window_open && (!window_latched || !near($realtime - time_latch, 2.0 * CLK_PERIOD)))
            protocol_error("az does not rise with the read, two clk after latch");
        window_open = 1'b0;
        time_az_rise = $realtime;
    end

    always @(negedge clk) begin
        if (busy) begin
            if (code !== dut.trial) busy_code_ok = 1'b0;
            if (found !== 1'b0) found_ok = 1'b0;
            if ($isunknown(busy)) known_ok = 1'b0;
            if ($isunknown(tone)) known_ok = 1'b0;
            if ($isunknown(az)) known_ok = 1'b0;
            if ($isunknown(latch)) known_ok = 1'b0;
            if ($isunknown(amp)) known_ok = 1'b0;
            if ($isunknown(code)) known_ok = 1'b0;
            if ($isunknown(tcode)) known_ok = 1'b0;
            if ($isunknown(found)) known_ok = 1'b0;
        end
    end

    // stimulus helpers

    task automatic pulse_start(input real width);
        start = 1'b1;
        #(width);
        start = 1'b0;
    endtask

    task automatic begin_search_log;
        ref_reset();
        phase_windows = 0;
        amp_windows = 0;
        round_windows = 0;
        amp_rises = 0;
        protocol_ok = 1'b1;
        sequence_ok = 1'b1;
        settle_ok = 1'b1;
        amp_ok = 1'b1;
        found_ok = 1'b1;
        busy_code_ok = 1'b1;
        clocked_ok = 1'b1;
        known_ok = 1'b1;
        tcode_changes = 0;
    endtask

    function automatic logic [4:0] best_code(input real value);
        int best = 0;
        for (int c = 1; c < 32; c++) begin
            real here = value - real'(c);
            real there = value - real'(best);
            if (here * here < there * there) best = c;
        end
        return best[4:0];
    endfunction

    // Every output on its own, since $isunknown of a concatenation is always 1 here
    task automatic check_reset_outputs(input string when);
        int unknown = 0;

        if ($isunknown(busy)) unknown++;
        if ($isunknown(tone)) unknown++;
        if ($isunknown(az)) unknown++;
        if ($isunknown(latch)) unknown++;
        if ($isunknown(amp)) unknown++;
        if ($isunknown(code)) unknown++;
        if ($isunknown(tcode)) unknown++;
        if ($isunknown(found)) unknown++;
        if (unknown > unknown_after_reset) unknown_after_reset = unknown;
        check(!$isunknown(busy) && busy == 1'b0, {when, ": busy known and low"});
        check(!$isunknown(tone) && tone == 1'b0, {when, ": tone known and low"});
        check(!$isunknown(az) && az == 1'b1, {when, ": az known and high"});
        check(!$isunknown(latch) && latch == 1'b0, {when, ": latch known and low"});
        check(!$isunknown(amp) && amp == 1'b0, {when, ": amp known and low"});
        check(!$isunknown(found) && found == 1'b0, {when, ": found known and low"});
        check(!$isunknown(tcode) && tcode == 5'd16, {when, ": tcode known and 16"});
        check(!$isunknown(code) && code == (auto_sel ? 5'd16 : code_pin),
              {when, ": code known, tcode with auto high or the pins with auto low"});
    endtask

    // One search with the tone on the cutoff at code value, which need not be a whole code or
    // lie in 0..31. lag is the filter's extra lag in degrees, clip makes every amplitude window
    // read high, and off_min is how far from the best code the phase search must land. auto
    // toggles while busy and ends at auto_end. extra_start pulses start again that long after
    // busy rises (0: none), and start_hold keeps that pulse high past the end of the search.
    task automatic run_search(input real value, input real lag, input bit clip, input int off_min,
                              input logic auto_end, input real extra_start, input bit start_hold);
        logic [4:0] expected;
        logic       expected_found;
        logic [4:0] code_before_end;
        real        time_start;
        real        time_end;
        real        search_us;
        int         clk_count;
        int         end_changes;
        int         off;
        bit         ended;
        string      name;
        string      how = start_hold ? "held high" : "pulsed";

        target = value;
        extra_lag = lag;
        clipped = clip;
        expected = best_code(value);
        expected_found = !clip && value > 0.0 && value < 31.0;
        if (scripted) begin
            expected = SCRIPT_LO + 5'd1;
            expected_found = 1'b1;
        end
        name = $sformatf("target %0.2f, lag %0.1f deg", value, lag);
        if (clip) name = {name, ", clipped"};
        if (scripted) name = {name, ", scripted"};
        begin_search_log();

        // start arrives off the clk grid
        @(posedge clk);
        #(17.3);
        time_start = $realtime;
        fork
            pulse_start(80.0);
        join_none
        clk_count = 0;
        while (!busy && clk_count < 8) begin
            @(posedge clk);
            #1;
            clk_count++;
        end
        check(busy && clk_count >= 2 && clk_count <= 3,
              $sformatf("%s: busy rises %0d clk after start", name, clk_count));
        check(tone === 1'b1 && code === 5'b10000 && amp === 1'b0 && found === 1'b0,
              $sformatf("%s: tone high, trial code 10000, amp and found low at the start", name));

        // auto toggles while busy, off the clk grid
        fork
            begin
                for (int i = 0; i < 40; i++) begin
                    #(1370.0);
                    if (busy) auto_sel = ~auto_sel;
                end
            end
            begin
                if (extra_start > 0.0) begin
                    #(extra_start);
                    if (start_hold) start = 1'b1;
                    else pulse_start(200.0);
                end
            end
        join_none

        clk_count = 0;
        ended = 1'b0;
        while (!ended && clk_count < SEARCH_CLK_LIMIT) begin
            @(posedge clk);
            if (clk_count > 200) auto_sel = auto_end;
            code_before_end = code;
            end_changes = code_changes;
            #1;
            ended = !busy;
            clk_count++;
        end
        time_end = $realtime - 1.0;
        search_us = (time_end - time_start) / 1000.0;
        if (search_us < search_us_min) search_us_min = search_us;
        if (search_us > search_us_max) search_us_max = search_us;

        // with the tone clipped the walk runs down from k until it runs out of steps or into code 0
        if (clip) expected = (landed > 5'd4) ? landed - 5'd4 : 5'd0;
        off = int'(landed) - int'(best_code(value));
        $display("      %s: lands on %0d, walks %0d steps, windows %0d + %0d + %0d, tcode %0d, found %b, %0.3f us",
                 name, landed, ref_steps, phase_windows, amp_windows, round_windows, tcode, found, search_us);

        check(ended, $sformatf("%s: busy falls within %0d clk", name, SEARCH_CLK_LIMIT));
        check(search_us <= SEARCH_US_LIMIT,
              $sformatf("%s: search %0.3f us, limit %0.1f", name, search_us, SEARCH_US_LIMIT));
        check(tcode === expected && found === expected_found,
              $sformatf("%s: tcode %0d found %b, expected %0d found %b", name, tcode, found,
                        expected, expected_found));
        check(tcode === ref_tcode && found === ref_found && ref_mode == REF_END && sequence_ok,
              $sformatf("%s: every window on the codes, instants and amp of the reference search", name));
        check(phase_windows == 5,
              $sformatf("%s: five phase windows", name));
        if (off_min > 0)
            check(off >= off_min || -off >= off_min,
                  $sformatf("%s: phase search lands %0d codes off, %0d asked", name, off, off_min));
        check(busy_code_ok,
              $sformatf("%s: code is the trial code at every clk while busy, whatever auto is", name));
        check(settle_ok,
              $sformatf("%s: every sample waits its periods after a code change", name));
        check(protocol_ok && !tone && az && !latch,
              $sformatf("%s: tone, az and latch on their counts, idle after the search", name));
        check(amp_ok && amp_rises == 1 && amp === 1'b0,
              $sformatf("%s: amp rises once, steady while az is low, low after the search", name));
        check(found_ok,
              $sformatf("%s: found low while busy", name));
        check(clocked_ok && known_ok,
              $sformatf("%s: outputs known and changing only on clk while busy", name));
        check(tcode_changes <= 1 && (tcode_changes == 0 || near(time_end - time_tcode, CLK_PERIOD)),
              $sformatf("%s: tcode written once, one clk before busy falls", name));
        if (auto_end)
            check(code_changes == end_changes && code === tcode && code_before_end === tcode,
                  $sformatf("%s: auto high, code holds tcode as busy falls", name));
        else
            check(code === code_pin,
                  $sformatf("%s: auto low, code takes the pins as busy falls", name));

        if (extra_start > 0.0) begin
            repeat (80) @(posedge clk);
            check(!busy && tcode === expected,
                  $sformatf("%s: start %s during the search is ignored", name, how));
            start = 1'b0;
        end
    endtask

    // rst_n falls during a search at the chosen place, with the clk running
    task automatic reset_search(input real value, input string where);
        bit         in_place;
        logic [4:0] tcode_before;

        target = value;
        extra_lag = 0.0;
        clipped = 1'b0;
        begin_search_log();
        tcode_before = tcode;
        auto_sel = 1'b1;
        @(posedge clk);
        #(9.1);
        fork
            pulse_start(80.0);
        join_none
        wait (busy);
        if (where == "a phase window") begin
            repeat (2) @(negedge az);
            #(211.0);
            in_place = !az && !amp;
        end else if (where == "an amplitude window") begin
            wait (amp);
            @(negedge az);
            #(211.0);
            in_place = !az && amp && ref_mode == REF_DECIDE;
        end else if (where == "a rounding window") begin
            @(round_switch);
            #(300.0);
            in_place = !az && amp && ref_mode == REF_ROUND && code !== code_az;
        end else begin
            @(walk_step);
            #(300.0);
            in_place = az && amp;
        end

        check(busy && in_place,
              $sformatf("reset in %s: in place, busy high before rst_n falls", where));
        rst_n = 1'b0;
        #(0.1);
        check_reset_outputs($sformatf("reset in %s, at once", where));
        auto_sel = 1'b0;
        #(0.1);
        check(code === code_pin,
              $sformatf("reset in %s: code back to the pins with auto low", where));
        repeat (20) @(posedge clk);
        check(!busy && tcode === 5'd16 && found === 1'b0 && tcode_changes == int'(tcode_before !== 5'd16),
              $sformatf("reset in %s: tcode 16, found and busy low with rst_n held low", where));
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        check(!busy && tcode === 5'd16 && !found && az && !tone && !amp,
              $sformatf("reset in %s: no search after rst_n rises", where));
    endtask

    // main sequence

    initial begin
        set_thresholds();
        $display("NOTE  thresholds: phase %0.4f, amplitude %0.4f of the tone step", r_phase, r_amp);

        // power-up with clk stopped, where rst_n alone must set every output
        clk_run = 1'b0;
        #(100.0);
        rst_n = 1'b0;
        #(10.0);
        check_reset_outputs("reset, clk stopped");
        auto_sel = 1'b1;
        #(1.0);
        check(code === 5'd16, "reset, clk stopped: code 16 with auto high");
        auto_sel = 1'b0;

        // start while rst_n is low does nothing
        clk_run = 1'b1;
        #(400.0);
        pulse_start(200.0);
        repeat (10) @(posedge clk);
        check(!busy && az && !tone, "start while rst_n is low is ignored");
        #(13.0);
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        check(!busy && az && !tone && !latch && !amp && code === code_pin,
              "rst_n released: idle, no search without a start pulse");

        // reset again with clk running
        #(7.0);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(5.0);
        check_reset_outputs("reset, clk running");
        rst_n = 1'b1;
        repeat (20) @(posedge clk);

        // targets across the range, the ends included
        run_search(-3.0, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        check(tcode_changes_idle == 0, "tcode never changed outside a search after the first one");
        run_search(0.3, 0.0, 1'b0, 0, 1'b0, 0.0, 1'b0);
        run_search(0.7, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(4.2, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(7.6, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(12.3, 0.0, 1'b0, 0, 1'b0, 0.0, 1'b0);
        run_search(15.6, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(15.4, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(19.8, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(22.7, 0.0, 1'b0, 0, 1'b0, 0.0, 1'b0);
        run_search(27.8, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(30.2, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(30.7, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(31.3, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(45.0, 0.0, 1'b0, 0, 1'b0, 0.0, 1'b0);

        // phase search landing 1 to 3 codes off either side, the peak moved with it
        run_search(10.2, 8.5, 1'b0, 1, 1'b1, 0.0, 1'b0);
        run_search(10.2, 25.5, 1'b0, 2, 1'b1, 0.0, 1'b0);
        run_search(10.3, 30.0, 1'b0, 3, 1'b1, 0.0, 1'b0);
        run_search(20.2, -8.5, 1'b0, 1, 1'b1, 0.0, 1'b0);
        run_search(20.8, -17.0, 1'b0, 2, 1'b1, 0.0, 1'b0);
        run_search(20.8, -25.5, 1'b0, 3, 1'b1, 0.0, 1'b0);

        // best of three instants with the peak moved by about 17 degrees
        run_search(10.2, 17.0, 1'b0, 1, 1'b1, 0.0, 1'b0);
        run_search(5.3, 17.0, 1'b0, 2, 1'b1, 0.0, 1'b0);
        run_search(25.7, -17.0, 1'b0, 2, 1'b1, 0.0, 1'b0);

        // four-step walks down and up that still find the crossing
        run_search(10.2, 36.0, 1'b0, 4, 1'b1, 0.0, 1'b0);
        run_search(15.6, -30.0, 1'b0, 4, 1'b1, 0.0, 1'b0);

        // The longest search: phase bits that wait two periods wherever they can, four steps
        // down that read high only in their third window, a step of bit 3 last, and three
        // rounding windows that keep hi. phase_det's answers are scripted, not modelled.
        scripted = 1'b1;
        run_search(7.6, 0.0, 1'b0, 3, 1'b1, 0.0, 1'b0);
        scripted = 1'b0;

        // walks into code 0 and code 31
        run_search(-1.6, 25.5, 1'b0, 0, 1'b1, 0.0, 1'b0);
        run_search(32.4, -25.5, 1'b0, 0, 1'b1, 0.0, 1'b0);

        // no crossing, the tone clipped so that every amplitude window reads high
        run_search(15.3, 0.0, 1'b1, 0, 1'b1, 0.0, 1'b0);
        run_search(2.3, 0.0, 1'b1, 0, 1'b1, 0.0, 1'b0);

        // start during a search
        run_search(19.4, 0.0, 1'b0, 0, 1'b1, 9100.0, 1'b0);
        run_search(4.6, 0.0, 1'b0, 0, 1'b1, 27300.0, 1'b1);

        // clk stopped after a search, outputs hold and auto picks tcode or the pins
        clk_run = 1'b0;
        #(2000.0);
        auto_sel = 1'b1;
        #(1.0);
        check(code === tcode && tcode === 5'd5 && found === 1'b1, "clk stopped: auto high gives tcode, found held");
        auto_sel = 1'b0;
        #(1.0);
        check(code === code_pin, "clk stopped: auto low gives the pins");
        code_pin = 5'b10011;
        #(1.0);
        check(code === 5'b10011, "clk stopped: code follows the pins");
        code_pin = 5'b01010;
        auto_sel = 1'b1;
        #(1.0);
        check(code === 5'd5 && !busy && !tone && az && !latch && !amp && found,
              "clk stopped: idle outputs hold");
        clk_run = 1'b1;
        #(300.0);

        // rst_n during a search
        reset_search(11.4, "a phase window");
        reset_search(10.2, "an amplitude window");
        reset_search(25.6, "a rounding window");
        reset_search(3.3, "a settling wait");
        run_search(9.4, 0.0, 1'b0, 0, 1'b1, 0.0, 1'b0);

        check(tcode_changes_idle == 0, "tcode never changed outside a search or a reset");

        $display("search_us_min = %0.3f", search_us_min);
        $display("search_us_max = %0.3f", search_us_max);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (search_us_max > SEARCH_US_LIMIT)
            $fatal(1, "longest search %0.3f us, above %0.1f us", search_us_max, SEARCH_US_LIMIT);
        if (failures != 0)
            $fatal(1, "%0d of %0d checks failed", failures, checks);
        $finish;
    end

    initial begin
        #(5.0e6);
        $fatal(1, "testbench timed out");
    end

endmodule
