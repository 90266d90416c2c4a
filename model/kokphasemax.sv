// kokphasemax: real-number model of the envelope detector, currents in uA, voltages in V, time in ns
`timescale 1ns / 1ps

module kokphasemax_model #(
  // transconductors: x = XS tanh(GM v / XS)
  parameter real GM_I = 88.9,   // uA/V
  parameter real XS_I = 180.0,  // uA
  parameter real GM_Q = 88.9,
  parameter real XS_Q = 180.0,
  // combiner: in_k = A_k (x_I cos(k 45 deg) + x_Q sin(k 45 deg)) + O_k
  parameter real A0 = 1.0, A1 = 1.0, A2 = 1.0, A3 = 1.0, A4 = 1.0, A5 = 1.0, A6 = 1.0, A7 = 1.0,
  parameter real O0 = 1.0, O1 = 1.0, O2 = 1.0, O3 = 1.0, O4 = 1.0, O5 = 1.0, O6 = 1.0, O7 = 1.0,
  // core: i_a = G_CORE * W ln(sum exp(in_k / W)) + P_CORE, the winner chosen LAG_NS late
  parameter real W = 0.05,      // corner width, uA
  parameter real G_CORE = 1.0,
  parameter real P_CORE = 0.0,  // uA
  parameter real LAG_NS = 180.0,
  // out mirror: i_out = G_MIRROR i_a + P_MIRROR (the pedestal), into R_L with one pole
  parameter real G_MIRROR = 1.0,
  parameter real P_MIRROR = 2.3,  // uA
  parameter real R_L_KOHM = 40.0,
  parameter real POLE_MHZ = 4.0,
  parameter real DT_NS = 1.0
) (
  input real vip, vin, vqp, vqn,
  input logic pd,
  output real out,     // V
  output real i_out    // uA, R_L's current
);
  localparam real PI = 3.14159265358979;
  localparam real TAU_NS = 1.0e3 / (2.0 * PI * POLE_MHZ);

  real a [0:7];
  real o [0:7];
  real in_now [0:7];   // the eight core inputs now
  real in_late [0:7];  // the same, LAG_NS ago: they pick the winner
  real x_i, x_q, i_a, i_target, s, hard, late_max, won;
  integer k, late_k;

  initial begin
    a[0] = A0; a[1] = A1; a[2] = A2; a[3] = A3; a[4] = A4; a[5] = A5; a[6] = A6; a[7] = A7;
    o[0] = O0; o[1] = O1; o[2] = O2; o[3] = O3; o[4] = O4; o[5] = O5; o[6] = O6; o[7] = O7;
    for (k = 0; k < 8; k = k + 1) in_late[k] = 0.0;
    i_out = 0.0;
    out = 0.0;
  end

  always #(DT_NS) begin
    x_i = XS_I * $tanh(GM_I * (vip - vin) / XS_I);
    x_q = XS_Q * $tanh(GM_Q * (vqp - vqn) / XS_Q);
    for (k = 0; k < 8; k = k + 1) begin
      in_now[k] = a[k] * (x_i * $cos(k * PI / 4.0) + x_q * $sin(k * PI / 4.0)) + o[k];
      in_late[k] <= #(LAG_NS) in_now[k];
    end

    // soft max of width W, written about the hard max so that exp() stays in range
    hard = in_now[0];
    for (k = 1; k < 8; k = k + 1) if (in_now[k] > hard) hard = in_now[k];
    s = 0.0;
    for (k = 0; k < 8; k = k + 1) s = s + $exp((in_now[k] - hard) / W);
    // hand-over: the input that won LAG_NS ago still holds node A, so the output dips by how far its
    // current has fallen below today's winner
    late_k = 0;
    late_max = in_late[0];
    for (k = 1; k < 8; k = k + 1) if (in_late[k] > late_max) begin late_max = in_late[k]; late_k = k; end
    won = in_now[late_k];
    i_a = G_CORE * (hard + W * $ln(s) - (hard - won)) + P_CORE;

    i_target = pd ? 0.0 : G_MIRROR * i_a + P_MIRROR;
    i_out = i_out + (i_target - i_out) * (1.0 - $exp(-DT_NS / TAU_NS));
    out = i_out * R_L_KOHM * 1.0e-3;
  end
endmodule
