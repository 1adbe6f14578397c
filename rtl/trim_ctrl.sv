`timescale 1ns / 1ps

// Trim search of aaf4. A start pulse switches the filter input to the clk/16 tone and sets the
// code MSB first with one phase window a bit, which lands near the cutoff but not always on it.
// With amp high the code then walks one step at a time, deciding at each code on the amplitude
// of vout (best of three sampling instants), until the gain crosses -3 dB between two codes.
// Three windows that span both codes pick the nearer one, and found tells whether a crossing
// was seen at all.
module trim_ctrl #(
    parameter logic [3:0]  INIT_PERIODS  = 4'd2,
    // tone periods to wait after a code change, by its highest changed bit, bit i in [4*i +: 4]
    parameter logic [19:0] WAIT_PERIODS  = {4'd2, 4'd2, 4'd1, 4'd1, 4'd1},
    parameter logic [3:0]  AMP_PERIODS   = 4'd1,
    // least wait inside a rounding window, whose two samples straddle the code change
    parameter logic [3:0]  ROUND_PERIODS = 4'd2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       auto_sel,
    input  logic [4:0] code_pin,
    input  logic       dec,
    output logic       busy,
    output logic       tone,
    output logic       az,
    output logic       latch,
    output logic       amp,
    output logic [4:0] code,
    output logic [4:0] tcode,
    output logic       found
);

    localparam logic [2:0] WALK_STEPS = 3'd4;

    typedef enum logic [2:0] {
        IDLE,
        OPEN,
        SWITCH,
        CLOSE,
        LATCH,
        READ,
        AMP_ON,
        DONE
    } state_t;

    typedef enum logic [1:0] {
        PHASE,
        DECIDE,
        ROUND
    } mode_t;

    state_t     state;
    mode_t      mode;
    logic [3:0] phase;
    logic [4:0] periods;
    logic [4:0] trial;
    logic [4:0] probe;
    logic [1:0] pair;
    logic [2:0] steps;
    logic       decided;
    logic       first_high;
    logic [4:0] lo;
    logic       crossed;

    // reset: asserted at once, released on clk
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // start synchroniser and edge
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_sync <= '0;
        else          start_sync <= {start_sync[1:0], start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // the highest bit that changes sets the wait
    function automatic logic [3:0] change_wait(input logic [4:0] from, input logic [4:0] to);
        logic [4:0] changed = from ^ to;
        logic [3:0] periods_of_change = '0;
        for (int i = 0; i < 5; i++)
            if (changed[i]) periods_of_change = WAIT_PERIODS[4*i +: 4];
        return periods_of_change;
    endfunction

    // A rounding window reads the sum of both codes' amplitudes, so the envelope's step must
    // have died down before its second sample: one period left 0.01 of the tone step at ff_hot.
    function automatic logic [3:0] round_wait(input logic [4:0] from, input logic [4:0] to);
        logic [3:0] periods_of_change = change_wait(from, to);
        return (periods_of_change > ROUND_PERIODS) ? periods_of_change : ROUND_PERIODS;
    endfunction

    // az falls at count 8 + offset, latch rises at count offset
    logic [3:0] offset;

    assign offset = (mode == PHASE) ? 4'd1 : 4'd3 + {2'b00, pair};

    // phase bit
    logic [4:0] kept;
    logic [4:0] next_probe;

    assign kept       = dec ? trial : (trial & ~probe);
    assign next_probe = probe >> 1;

    // amplitude decision and walk
    logic       high;
    logic       flip;
    logic       walk_end;
    logic [4:0] walk_next;

    assign high      = !dec;
    assign flip      = decided && (high != first_high);
    assign walk_end  = (steps == WALK_STEPS) || (high && trial == 5'd0) || (!high && trial == 5'd31);
    assign walk_next = high ? trial - 5'd1 : trial + 5'd1;

    // rounding
    logic [4:0] other;
    logic [4:0] rounded;

    assign other   = (trial == lo) ? lo + 5'd1 : lo;
    assign rounded = dec ? lo + 5'd1 : lo;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            mode       <= PHASE;
            busy       <= 1'b0;
            tone       <= 1'b0;
            az         <= 1'b1;
            latch      <= 1'b0;
            amp        <= 1'b0;
            found      <= 1'b0;
            tcode      <= 5'd16;
            phase      <= '0;
            periods    <= '0;
            trial      <= '0;
            probe      <= '0;
            pair       <= '0;
            steps      <= '0;
            decided    <= 1'b0;
            first_high <= 1'b0;
            lo         <= '0;
            crossed    <= 1'b0;
        end else begin
            // tone and period count
            if (state != IDLE && state != DONE) begin
                phase <= phase + 4'd1;
                tone  <= (phase + 4'd1) < 4'd8;
                if (phase == 4'd15 && periods != '0)
                    periods <= periods - 5'd1;
            end

            case (state)
                IDLE: begin
                    if (start_edge) begin
                        busy    <= 1'b1;
                        tone    <= 1'b1;
                        az      <= 1'b0;
                        found   <= 1'b0;
                        phase   <= '0;
                        mode    <= PHASE;
                        trial   <= 5'b10000;
                        probe   <= 5'b10000;
                        pair    <= '0;
                        steps   <= '0;
                        decided <= 1'b0;
                        crossed <= 1'b0;
                        periods <= {1'b0, INIT_PERIODS} + {1'b0, WAIT_PERIODS[19:16]};
                        state   <= OPEN;
                    end
                end

                // phase_det wakes with busy, and its first auto-zero would run while its
                // stages power up, so az falls with busy and rises again at count 3
                OPEN: begin
                    if (!az && periods != '0 && phase == 4'd3)
                        az <= 1'b1;
                    if (periods == '0 && phase == offset + 4'd7) begin
                        az <= 1'b0;
                        if (mode == ROUND) state <= SWITCH;
                        else               state <= CLOSE;
                    end
                end

                // The rounding window takes az at one code and latch at the other. Its
                // latch comes at count offset, so the wait takes one period more to cover
                // the rest of this one.
                SWITCH: begin
                    trial   <= other;
                    periods <= {1'b0, round_wait(trial, other)} + 5'd1;
                    state   <= CLOSE;
                end

                CLOSE: begin
                    if (periods == '0 && phase == offset - 4'd1) begin
                        latch <= 1'b1;
                        state <= LATCH;
                    end
                end

                LATCH: begin
                    latch <= 1'b0;
                    state <= READ;
                end

                READ: begin
                    az <= 1'b1;
                    case (mode)
                        PHASE: begin
                            if (probe[0]) begin
                                trial   <= kept;
                                periods <= {1'b0, AMP_PERIODS};
                                state   <= AMP_ON;
                            end else begin
                                trial   <= kept | next_probe;
                                probe   <= next_probe;
                                periods <= {1'b0, change_wait(trial, kept | next_probe)};
                                state   <= OPEN;
                            end
                        end

                        // a window reading high decides at once, a low decision needs all three
                        DECIDE: begin
                            if (dec && pair != 2'd2) begin
                                pair  <= pair + 2'd1;
                                state <= OPEN;
                            end else if (flip) begin
                                // az must stay high 400 ns, so the first rounding window
                                // opens in the next period
                                pair    <= '0;
                                lo      <= high ? trial - 5'd1 : trial;
                                mode    <= ROUND;
                                periods <= 5'd1;
                                state   <= OPEN;
                            end else if (walk_end) begin
                                tcode <= trial;
                                state <= DONE;
                            end else begin
                                pair       <= '0;
                                trial      <= walk_next;
                                steps      <= steps + 3'd1;
                                decided    <= 1'b1;
                                first_high <= high;
                                periods    <= {1'b0, change_wait(trial, walk_next)};
                                state      <= OPEN;
                            end
                        end

                        // any window reading high keeps lo
                        ROUND: begin
                            if (!dec || pair == 2'd2) begin
                                trial   <= rounded;
                                tcode   <= rounded;
                                crossed <= 1'b1;
                                state   <= DONE;
                            end else begin
                                pair  <= pair + 2'd1;
                                state <= OPEN;
                            end
                        end

                        default: state <= DONE;
                    endcase
                end

                AMP_ON: begin
                    amp   <= 1'b1;
                    mode  <= DECIDE;
                    pair  <= '0;
                    state <= OPEN;
                end

                // tcode was written with the last read, one clk before busy falls
                DONE: begin
                    busy  <= 1'b0;
                    tone  <= 1'b0;
                    amp   <= 1'b0;
                    found <= crossed;
                    phase <= '0;
                    probe <= '0;
                    mode  <= PHASE;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // trial equals tcode when busy falls, so auto high gives no code step there
    assign code = busy ? trial : (auto_sel ? tcode : code_pin);

endmodule
