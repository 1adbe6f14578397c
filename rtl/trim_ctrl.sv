// Trim search of aaf4. A start pulse switches the filter input to the clk/16 tone, sets
// the 5-bit code MSB first with one phase_det window a bit, and rounds the result with a
// last window that spans codes k and k + 1. A window runs from az falling at count 9 to
// latch rising at count 1 of a later tone period, and dec is read two clk after latch
// rises. tcode has no reset and is written only as a search ends.
`timescale 1ns / 1ps

module trim_ctrl #(
    parameter logic [3:0]  INIT_PERIODS = 4'd4,
    // tone periods to wait after a code change, bit i in [4*i +: 4]; 1 or more
    parameter logic [19:0] WAIT_PERIODS = {4'd2, 4'd2, 4'd2, 4'd2, 4'd2}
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
    output logic [4:0] code,
    output logic [4:0] tcode
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SWITCH,
        HOLD,
        WINDOW,
        DONE
    } state_t;

    state_t     state;
    logic [3:0] phase;
    logic [4:0] periods;
    logic [4:0] trial;
    logic [4:0] probe;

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

    // waits
    function automatic logic [3:0] bit_wait(input logic [4:0] onehot);
        logic [3:0] periods_of_bit = '0;
        for (int i = 0; i < 5; i++)
            if (onehot[i]) periods_of_bit = WAIT_PERIODS[4*i +: 4];
        return periods_of_bit;
    endfunction

    // the highest bit that changes from k to k + 1 sets the wait
    function automatic logic [3:0] carry_wait(input logic [4:0] k);
        logic [4:0] changed = k ^ (k + 5'd1);
        logic [3:0] periods_of_bit = '0;
        for (int i = 0; i < 5; i++)
            if (changed[i]) periods_of_bit = WAIT_PERIODS[4*i +: 4];
        return periods_of_bit;
    endfunction

    // decision at the read
    logic [4:0] kept;
    logic [4:0] next_probe;
    logic [4:0] result;
    logic       read_now;
    logic       last_read;

    assign kept       = dec ? trial : (trial & ~probe);
    assign next_probe = probe >> 1;
    assign result     = (probe == '0) ? (dec ? trial : trial - 5'd1) : kept;
    assign read_now   = (state == WINDOW) && (phase == 4'd2);
    assign last_read  = (probe == '0) || (next_probe == '0 && kept == 5'd31);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= IDLE;
            busy    <= 1'b0;
            tone    <= 1'b0;
            az      <= 1'b1;
            latch   <= 1'b0;
            phase   <= '0;
            periods <= '0;
            trial   <= '0;
            probe   <= '0;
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
                        phase   <= '0;
                        trial   <= 5'b10000;
                        probe   <= 5'b10000;
                        periods <= {1'b0, INIT_PERIODS} + {1'b0, WAIT_PERIODS[19:16]};
                        state   <= SETTLE;
                    end
                end

                // window opens at count 9; while rounding, at code k
                SETTLE: begin
                    if (phase == 4'd8 && periods == '0) begin
                        az <= 1'b0;
                        if (probe == '0) state <= SWITCH;
                        else             state <= WINDOW;
                    end
                end

                // az stays low across k -> k + 1
                SWITCH: begin
                    trial   <= trial + 5'd1;
                    periods <= {1'b0, carry_wait(trial)};
                    state   <= HOLD;
                end

                HOLD: begin
                    if (phase == 4'd8 && periods == '0)
                        state <= WINDOW;
                end

                WINDOW: begin
                    if (phase == 4'd0) latch <= 1'b1;
                    if (phase == 4'd1) latch <= 1'b0;
                    if (read_now) begin
                        az <= 1'b1;
                        if (last_read) begin
                            trial <= result;
                            state <= DONE;
                        end else if (next_probe != '0) begin
                            trial   <= kept | next_probe;
                            probe   <= next_probe;
                            periods <= {1'b0, bit_wait(next_probe)};
                            state   <= SETTLE;
                        end else begin
                            // code k waits again only if bit 0 was cleared; az must
                            // still be high for 400 ns, so the window opens one
                            // period later at the least
                            trial   <= kept;
                            probe   <= '0;
                            periods <= dec ? 5'd1 : {1'b0, WAIT_PERIODS[3:0]};
                            state   <= SETTLE;
                        end
                    end
                end

                // tcode was written with the last read, one clk before busy falls
                DONE: begin
                    busy  <= 1'b0;
                    tone  <= 1'b0;
                    phase <= '0;
                    probe <= '0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // no reset, so rst_n never changes it
    always_ff @(posedge clk) begin
        if (read_now && last_read)
            tcode <= result;
    end

    // trial equals tcode when busy falls, so auto high gives no code step there
    assign code = busy ? trial : (auto_sel ? tcode : code_pin);

endmodule
