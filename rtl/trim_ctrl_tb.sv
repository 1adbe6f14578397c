// Directed testbench of trim_ctrl with a behavioural filter and phase_det
`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam real CLK_PERIOD = 62.5;
    localparam real TONE_PERIOD = 16.0 * CLK_PERIOD;
    localparam real TONE_HZ = 1.0e6;
    localparam real CODE_RATIO = 1.04;
    localparam real DEC_VALID_FROM = 100.0;
    localparam real DEC_VALID_TO = 130.0;
    localparam real AZ_HIGH_MIN = 400.0;
    localparam int  SEARCH_CLK_LIMIT = 2000;

    localparam logic [3:0]  INIT_PERIODS = 4'd4;
    localparam logic [19:0] WAIT_PERIODS = {4'd2, 4'd2, 4'd2, 4'd2, 4'd2};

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
    logic [4:0] code;
    logic [4:0] tcode;

    trim_ctrl #(
        .INIT_PERIODS (INIT_PERIODS),
        .WAIT_PERIODS (WAIT_PERIODS)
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
        .code     (code),
        .tcode    (tcode)
    );

    always #(CLK_PERIOD / 2.0) if (clk_run) clk = ~clk;

    // results

    int checks = 0;
    int failures = 0;
    int unknown_after_reset = 0;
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

    function automatic logic [3:0] wait_of_bit(input int index);
        return WAIT_PERIODS[4*index +: 4];
    endfunction

    // Behavioural filter and phase_det. The cutoff is f0 * CODE_RATIO ** code, and the
    // sampled difference of a window is the sum of the log errors of its two codes, so
    // a plain window sees one code twice and the rounding window sees k and k + 1.
    // dec is valid only from DEC_VALID_FROM to DEC_VALID_TO after latch rises and is X
    // otherwise, so a read at the wrong clk poisons the code.

    real cutoff_base = TONE_HZ;

    function automatic real lag_error(input logic [4:0] value);
        return $ln(TONE_HZ / (cutoff_base * CODE_RATIO ** real'(value)));
    endfunction

    // event log of the current search
    real         time_code = 0.0;
    real         time_tone_rise = 0.0;
    real         time_tone_fall = 0.0;
    real         time_az_rise = 0.0;
    real         time_latch = 0.0;
    real         time_clk = 0.0;
    real         time_tcode = 0.0;
    int          tcode_changes = 0;
    int          tcode_changes_idle = 0;
    int          code_changes = 0;
    int          windows = 0;
    bit          protocol_ok = 1'b1;
    bit          order_ok = 1'b1;
    bit          settle_ok = 1'b1;
    bit          trial_ok = 1'b1;
    bit          busy_code_ok = 1'b1;
    bit          clocked_ok = 1'b1;
    bit          known_ok = 1'b1;
    logic [4:0]  window_open_code;
    logic [4:0]  reference_trial;
    logic [4:0]  reference_kept;
    real         settle_open;
    bit          last_bit_cleared = 1'b0;

    task automatic protocol_error(input string what);
        if (protocol_ok) $display("      first protocol error at %0.1f ns: %s", $realtime, what);
        protocol_ok = 1'b0;
    endtask

    always @(posedge clk) time_clk = $realtime;

    always @(code) begin
        time_code = $realtime;
        code_changes++;
        if (busy && rst_n && !near($realtime, time_clk)) clocked_ok = 1'b0;
    end

    always @(tcode) begin
        time_tcode = $realtime;
        tcode_changes++;
        if (!busy) tcode_changes_idle++;
    end

    always @(busy or tone or az or latch) begin
        if (rst_n && !near($realtime, time_clk)) clocked_ok = 1'b0;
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

    always @(posedge az) time_az_rise = $realtime;

    always @(negedge az) begin
        if (busy) begin
            window_open_code = code;
            settle_open = $realtime - time_code;
            if (!near($realtime - time_tone_fall, CLK_PERIOD))
                protocol_error("az does not fall one clk after the tone falls");
            if ($realtime - time_az_rise < AZ_HIGH_MIN)
                protocol_error("az high for less than 400 ns before a window");
        end
    end

    always @(posedge latch) begin
        logic decision;
        real  settle_latch;

        time_latch = $realtime;
        settle_latch = $realtime - time_code;
        if (az)
            protocol_error("latch rises while az is high");
        if (!near($realtime - time_tone_rise, CLK_PERIOD))
            protocol_error("latch does not rise one clk after the tone rises");

        windows++;
        if (windows <= 5) begin
            // plain window of bit 5 - windows
            if (code !== window_open_code || window_open_code !== reference_trial)
                trial_ok = 1'b0;
            if (windows == 1) begin
                if (settle_open < TONE_PERIOD * (INIT_PERIODS + wait_of_bit(4)))
                    settle_ok = 1'b0;
            end else if (settle_open < TONE_PERIOD * wait_of_bit(5 - windows)) begin
                settle_ok = 1'b0;
            end
        end else if (windows == 6) begin
            // rounding window across k and k + 1
            if (window_open_code !== reference_kept || code !== reference_kept + 5'd1)
                trial_ok = 1'b0;
            if (last_bit_cleared && settle_open < TONE_PERIOD * wait_of_bit(0))
                settle_ok = 1'b0;
            if (settle_latch < TONE_PERIOD * wait_of_bit(highest_change(reference_kept)))
                settle_ok = 1'b0;
        end else begin
            order_ok = 1'b0;
        end

        decision = (lag_error(window_open_code) + lag_error(code)) > 0.0;
        if (windows <= 5) begin
            reference_kept = decision ? reference_trial
                                      : reference_trial & ~(5'b1 << (5 - windows));
            last_bit_cleared = !decision;
            reference_trial = reference_kept | ((5'b1 << (5 - windows)) >> 1);
        end

        dec = 1'bx;
        dec <= #(DEC_VALID_FROM) decision;
        dec <= #(DEC_VALID_TO) 1'bx;
    end

    always @(negedge latch) begin
        if (rst_n && !near($realtime - time_latch, CLK_PERIOD))
            protocol_error("latch is not one clk wide");
    end

    always @(negedge clk) begin
        if (busy) begin
            if (code !== dut.trial) busy_code_ok = 1'b0;
            if ($isunknown(busy)) known_ok = 1'b0;
            if ($isunknown(tone)) known_ok = 1'b0;
            if ($isunknown(az)) known_ok = 1'b0;
            if ($isunknown(latch)) known_ok = 1'b0;
            if ($isunknown(code)) known_ok = 1'b0;
        end
    end

    function automatic int highest_change(input logic [4:0] k);
        logic [4:0] changed = k ^ (k + 5'd1);
        int highest = 0;
        for (int i = 0; i < 5; i++)
            if (changed[i]) highest = i;
        return highest;
    endfunction

    // stimulus helpers

    task automatic pulse_start(input real width);
        start = 1'b1;
        #(width);
        start = 1'b0;
    endtask

    task automatic begin_search_log;
        windows = 0;
        protocol_ok = 1'b1;
        order_ok = 1'b1;
        settle_ok = 1'b1;
        trial_ok = 1'b1;
        busy_code_ok = 1'b1;
        clocked_ok = 1'b1;
        known_ok = 1'b1;
        tcode_changes = 0;
        reference_trial = 5'b10000;
        reference_kept = 5'b00000;
    endtask

    function automatic logic [4:0] nearest_code(input real value);
        int best = 0;
        for (int c = 1; c < 32; c++) begin
            real here = value - real'(c);
            real there = value - real'(best);
            if (here * here < there * there) best = c;
        end
        return best[4:0];
    endfunction

    // One search with f0 set so that the tone meets the cutoff at code target, which
    // need not be a whole code or lie in 0..31. auto toggles while busy and
    // ends at auto_end. extra_start pulses start again that long after busy rises
    // (0: none), and start_hold keeps that pulse high past the end of the search.
    task automatic run_search(input real target, input logic auto_end,
                              input real extra_start, input bit start_hold);
        logic [4:0] expected;
        logic [4:0] code_before_end;
        real        time_start;
        real        time_end;
        real        search_us;
        int         clk_count;
        int         end_changes;
        bit         ended;
        string      how = start_hold ? "held high" : "pulsed";

        cutoff_base = TONE_HZ / CODE_RATIO ** target;
        expected = nearest_code(target);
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
              $sformatf("target %0.2f: busy rises %0d clk after start", target, clk_count));
        check(tone === 1'b1 && code === 5'b10000,
              $sformatf("target %0.2f: tone starts high and the trial code is 10000", target));

        // auto toggles while busy, off the clk grid
        fork
            begin
                for (int i = 0; i < 20; i++) begin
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
            if (clk_count > 300) auto_sel = auto_end;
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

        check(ended, $sformatf("target %0.2f: busy falls within %0d clk", target, SEARCH_CLK_LIMIT));
        check(tcode === expected,
              $sformatf("target %0.2f: f0 %0.1f kHz, tcode %0d, expected %0d, search %0.3f us",
                        target, cutoff_base / 1.0e3, tcode, expected, search_us));
        check(windows == ((expected == 5'd31 && target >= 31.0) ? 5 : 6) && order_ok,
              $sformatf("target %0.2f: %0d windows", target, windows));
        check(trial_ok,
              $sformatf("target %0.2f: every window sees the codes of the binary search", target));
        check(busy_code_ok,
              $sformatf("target %0.2f: code is the trial code at every clk while busy, whatever auto is", target));
        check(settle_ok,
              $sformatf("target %0.2f: every window waits its periods after a code change", target));
        check(protocol_ok && !tone && az && !latch,
              $sformatf("target %0.2f: tone, az and latch on their counts, idle after the search", target));
        check(clocked_ok && known_ok,
              $sformatf("target %0.2f: outputs known and changing only on clk while busy", target));
        check(tcode_changes <= 1 && (tcode_changes == 0 || near(time_end - time_tcode, CLK_PERIOD)),
              $sformatf("target %0.2f: tcode written once, one clk before busy falls", target));
        if (auto_end)
            check(code_changes == end_changes && code === tcode && code_before_end === tcode,
                  $sformatf("target %0.2f: auto high, code holds tcode as busy falls", target));
        else
            check(code === code_pin,
                  $sformatf("target %0.2f: auto low, code takes the pins as busy falls", target));

        if (extra_start > 0.0) begin
            repeat (80) @(posedge clk);
            check(!busy && tcode === expected,
                  $sformatf("target %0.2f: start %s during the search is ignored", target, how));
            start = 1'b0;
        end
    endtask

    // rst_n falls during a search at the chosen strobe, with the clk running
    task automatic reset_search(input real target, input string where);
        logic [4:0] tcode_before;
        bit         drop_ok;

        cutoff_base = TONE_HZ / CODE_RATIO ** target;
        begin_search_log();
        tcode_before = tcode;
        auto_sel = 1'b1;
        @(posedge clk);
        #(9.1);
        fork
            pulse_start(80.0);
        join_none
        wait (busy);
        if (where == "az") begin
            repeat (2) @(negedge az);
            #(211.0);
        end else if (where == "latch") begin
            @(posedge latch);
            #(20.0);
        end else begin
            #(3300.0);
        end

        check(busy && (where != "az" || !az) && (where != "latch" || latch),
              $sformatf("reset in a search: at %s, busy high before rst_n falls", where));
        rst_n = 1'b0;
        #(0.1);
        drop_ok = !busy && !tone && az && !latch;
        check(drop_ok,
              $sformatf("reset in a search: at %s, busy and tone low, az high, latch low at once", where));
        check(code === tcode && tcode === tcode_before,
              $sformatf("reset in a search: at %s, code back to tcode with auto high, tcode kept at %0d",
                        where, tcode));
        auto_sel = 1'b0;
        #(0.1);
        check(code === code_pin,
              $sformatf("reset in a search: at %s, code back to the pins with auto low", where));
        repeat (20) @(posedge clk);
        check(tcode === tcode_before && tcode_changes == 0 && !busy,
              $sformatf("reset in a search: at %s, tcode unchanged and busy low with rst_n held low", where));
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        check(!busy && tcode === tcode_before && az && !tone,
              $sformatf("reset in a search: at %s, no search after rst_n rises", where));
    endtask

    // main sequence

    initial begin
        int unknown;

        // Power-up with clk stopped: rst_n alone must set every output except tcode.
        clk_run = 1'b0;
        #(100.0);
        rst_n = 1'b0;
        #(10.0);
        unknown = 0;
        if ($isunknown(busy)) unknown++;
        if ($isunknown(tone)) unknown++;
        if ($isunknown(az)) unknown++;
        if ($isunknown(latch)) unknown++;
        if ($isunknown(code)) unknown++;
        unknown_after_reset = unknown;
        check(!$isunknown(busy) && busy == 1'b0, "reset, clk stopped: busy known and low");
        check(!$isunknown(tone) && tone == 1'b0, "reset, clk stopped: tone known and low");
        check(!$isunknown(az) && az == 1'b1, "reset, clk stopped: az known and high");
        check(!$isunknown(latch) && latch == 1'b0, "reset, clk stopped: latch known and low");
        check(!$isunknown(code) && code === code_pin, "reset, clk stopped: code known and equal to the pins with auto low");
        $display("NOTE  tcode is %b after reset: it has no reset by design and stays unknown until the first search ends,",
                 tcode);
        $display("      so code is unknown too while auto is high before then");
        auto_sel = 1'b1;
        #(1.0);
        $display("NOTE  code with auto high before the first search: %b", code);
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
        check(!busy && az && !tone && !latch && code === code_pin,
              "rst_n released: idle, no search without a start pulse");

        // searches: codes 0 and 31, rounding up and down, every carry of k -> k + 1
        run_search(-3.0, 1'b1, 0.0, 1'b0);
        check(tcode_changes_idle == 0, "tcode written from unknown at the end of the first search only");
        run_search(0.3, 1'b0, 0.0, 1'b0);
        run_search(0.7, 1'b1, 0.0, 1'b0);
        run_search(7.6, 1'b1, 0.0, 1'b0);
        run_search(12.3, 1'b0, 0.0, 1'b0);
        run_search(15.6, 1'b1, 0.0, 1'b0);
        run_search(15.4, 1'b1, 0.0, 1'b0);
        run_search(22.7, 1'b0, 0.0, 1'b0);
        run_search(27.8, 1'b1, 0.0, 1'b0);
        run_search(30.2, 1'b1, 0.0, 1'b0);
        run_search(30.8, 1'b1, 0.0, 1'b0);
        run_search(31.3, 1'b1, 0.0, 1'b0);
        run_search(45.0, 1'b0, 0.0, 1'b0);

        // start during a search
        run_search(19.4, 1'b1, 9100.0, 1'b0);
        run_search(4.6, 1'b1, 17300.0, 1'b1);

        // after a search, with clk stopped: auto picks tcode or the pins
        clk_run = 1'b0;
        #(200.0);
        auto_sel = 1'b1;
        #(1.0);
        check(code === tcode && tcode === 5'd5, "clk stopped: auto high gives tcode");
        auto_sel = 1'b0;
        #(1.0);
        check(code === code_pin, "clk stopped: auto low gives the pins");
        code_pin = 5'b10011;
        #(1.0);
        check(code === 5'b10011, "clk stopped: code follows the pins");
        code_pin = 5'b01010;
        auto_sel = 1'b1;
        #(1.0);
        check(code === 5'd5 && !busy && !tone && az && !latch, "clk stopped: idle outputs hold");
        clk_run = 1'b1;
        #(300.0);

        // rst_n during a search
        reset_search(11.4, "az");
        reset_search(25.6, "latch");
        reset_search(2.2, "tone");
        run_search(9.4, 1'b1, 0.0, 1'b0);

        check(tcode_changes_idle == 0, "tcode never changed outside a search");

        $display("search_us_min = %0.3f", search_us_min);
        $display("search_us_max = %0.3f", search_us_max);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "%0d of %0d checks failed", failures, checks);
        $finish;
    end

    initial begin
        #(5.0e6);
        $fatal(1, "testbench timed out");
    end

endmodule
