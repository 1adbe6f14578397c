// Real-number model of the gm-C biquad. OTA A drives n1 from vin - vout and OTA B
// drives vout from v1 - vout, each with a transconductance, one lag pole and an
// output conductance per trim code. The nodes carry their capacitance to ground and
// the capacitance that OTA B's input pair bridges between them. Every rising clock
// edge takes one implicit trapezoidal step of dt, which solves in closed form because
// the circuit is linear. The parameter table is written one row per clock while load
// is asserted.
`timescale 1ns / 1ps

module aaf_model (
    input  logic       clk,
    input  logic       rst,
    input  logic [4:0] code,
    input  real        vin,
    output real        vout,
    input  real        dt,
    input  real        vcm,
    input  logic       load,
    input  logic [4:0] load_code,
    input  real        load_g_a,
    input  real        load_g_b,
    input  real        load_tau_a,
    input  real        load_tau_b,
    input  real        load_go_a,
    input  real        load_go_b,
    input  real        load_c_n1,
    input  real        load_c_vout,
    input  real        load_c_bridge
);

    // Registers hold reals as their 64-bit patterns, because Icarus warns on
    // every real variable assigned in an always_ff or always_comb block. The
    // arithmetic is done in continuous assigns for the same reason.

    // parameter table
    logic [63:0] g_a_table    [32];
    logic [63:0] g_b_table    [32];
    logic [63:0] tau_a_table  [32];
    logic [63:0] tau_b_table  [32];
    logic [63:0] go_a_table   [32];
    logic [63:0] go_b_table   [32];
    logic [63:0] c_n1_table   [32];
    logic [63:0] c_vout_table [32];
    logic [63:0] c_bridge_table [32];

    always_ff @(posedge clk) begin
        if (load) begin
            g_a_table[load_code]    <= $realtobits(load_g_a);
            g_b_table[load_code]    <= $realtobits(load_g_b);
            tau_a_table[load_code]  <= $realtobits(load_tau_a);
            tau_b_table[load_code]  <= $realtobits(load_tau_b);
            go_a_table[load_code]   <= $realtobits(load_go_a);
            go_b_table[load_code]   <= $realtobits(load_go_b);
            c_n1_table[load_code]   <= $realtobits(load_c_n1);
            c_vout_table[load_code] <= $realtobits(load_c_vout);
            c_bridge_table[load_code] <= $realtobits(load_c_bridge);
        end
    end

    real g_a, g_b, tau_a, tau_b, go_a, go_b, c_n1, c_vout, c_bridge;

    assign g_a    = $bitstoreal(g_a_table[code]);
    assign g_b    = $bitstoreal(g_b_table[code]);
    assign tau_a  = $bitstoreal(tau_a_table[code]);
    assign tau_b  = $bitstoreal(tau_b_table[code]);
    assign go_a   = $bitstoreal(go_a_table[code]);
    assign go_b   = $bitstoreal(go_b_table[code]);
    assign c_n1   = $bitstoreal(c_n1_table[code]);
    assign c_vout = $bitstoreal(c_vout_table[code]);
    assign c_bridge = $bitstoreal(c_bridge_table[code]);

    // states
    logic [63:0] v1_bits, vout_bits, current_a_bits, current_b_bits, vin_last_bits;
    real v1_next, vout_next, current_a_next, current_b_next;

    // The previous input is reset to vcm, so the OTA inputs start at zero and
    // agree with the zero currents. Without that a tau = 0 OTA would ring at
    // half the clock rate, because its trapezoidal update has a pole at -1.
    always_ff @(posedge clk) begin
        if (rst) begin
            v1_bits        <= $realtobits(vcm);
            vout_bits      <= $realtobits(vcm);
            current_a_bits <= $realtobits(0.0);
            current_b_bits <= $realtobits(0.0);
            vin_last_bits  <= $realtobits(vcm);
        end else begin
            v1_bits        <= $realtobits(v1_next);
            vout_bits      <= $realtobits(vout_next);
            current_a_bits <= $realtobits(current_a_next);
            current_b_bits <= $realtobits(current_b_next);
            vin_last_bits  <= $realtobits(vin);
        end
    end

    real v1, current_a, current_b, vin_last;

    assign v1        = $bitstoreal(v1_bits);
    assign vout      = $bitstoreal(vout_bits);
    assign current_a = $bitstoreal(current_a_bits);
    assign current_b = $bitstoreal(current_b_bits);
    assign vin_last  = $bitstoreal(vin_last_bits);

    real h;

    assign h = 0.5 * dt;

    // OTA lag poles, i' = alpha i + beta (u + u')
    real alpha_a, beta_a, alpha_b, beta_b;

    assign alpha_a = (tau_a - h) / (tau_a + h);
    assign beta_a  = h * g_a / (tau_a + h);
    assign alpha_b = (tau_b - h) / (tau_b + h);
    assign beta_b  = h * g_b / (tau_b + h);

    // swings about vcm
    real in_swing_last, in_swing, n1_swing, out_swing;

    assign in_swing_last = vin_last - vcm;
    assign in_swing      = vin - vcm;
    assign n1_swing      = v1 - vcm;
    assign out_swing     = vout - vcm;

    // The node equations over one step, with d = v1 - vout across the bridge,
    //   C_n1 (v1' - v1) + C_bridge (d' - d) = h (i_a + i_a') - h go_a (v1 + v1')
    //   C_vout (vout' - vout) - C_bridge (d' - d) = h (i_b + i_b') - h go_b (vout + vout'),
    // are linear in v1' and vout' once i_a' and i_b' are substituted.
    real a11, a12, a21, a22, r1, r2, determinant;

    assign a11 = c_n1 + c_bridge + h * go_a;
    assign a12 = h * beta_a - c_bridge;
    assign a21 = -(c_bridge + h * beta_b);
    assign a22 = c_vout + c_bridge + h * go_b + h * beta_b;
    assign r1  = (c_n1 + c_bridge - h * go_a) * n1_swing - c_bridge * out_swing
                 + h * ((1.0 + alpha_a) * current_a + beta_a * (in_swing_last - out_swing + in_swing));
    assign r2  = (c_vout + c_bridge - h * go_b) * out_swing - c_bridge * n1_swing
                 + h * ((1.0 + alpha_b) * current_b + beta_b * (n1_swing - out_swing));
    assign determinant = a11 * a22 - a12 * a21;

    // Cramer's rule
    real out_swing_next, n1_swing_next;

    assign n1_swing_next  = (r1 * a22 - a12 * r2) / determinant;
    assign out_swing_next = (a11 * r2 - a21 * r1) / determinant;

    assign current_a_next = alpha_a * current_a
                            + beta_a * (in_swing_last - out_swing + in_swing - out_swing_next);
    assign current_b_next = alpha_b * current_b
                            + beta_b * (n1_swing - out_swing + n1_swing_next - out_swing_next);
    assign v1_next        = vcm + n1_swing_next;
    assign vout_next      = vcm + out_swing_next;

endmodule
