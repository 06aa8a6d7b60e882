`timescale 1ns / 1fs

// one output of the differential pair, by symmetry: v is half the
// differential output, and the common mode is held at vcm by the cmfb
module norvic_model #(
  // gain stage
  parameter real GM = 14.0e-3,
  parameter real ROUT = 780.0,
  parameter real CNODE = 300.0e-15,
  parameter real F_IN = 12.0e9,
  parameter real VCM = 0.66,
  parameter real VOS = 0.0,

  // conveyor
  parameter real C1 = 150.0e-15,
  parameter real R2 = 600.0,
  parameter real R3 = 300.0,
  parameter real AF = 0.75,
  parameter real AM = 0.95,
  parameter real F_Y = 3.5e9,
  parameter real F_Z = 2.5e9,

  // test block
  parameter real TAP_CM = 0.75,
  parameter real TAP_IN = 1.0 / 120.0,
  parameter real TAP_REF = 0.023503,
  parameter real VOS_COMP = 0.0,

  // integration step in ns
  parameter real STEP = 0.5e-3
) (
  input  real        vdd,
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  logic       cancel_en,
  input  logic       tst_en,
  input  logic       tst_pol,
  input  logic       tst_hold,
  input  logic [1:0] mux_sel,
  input  logic       comp_clk,
  output logic       comp_q
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real DT = STEP * 1.0e-9;

  // cdm = -af * am * c1 * r2 / r3, fading with the y and z poles. the
  // capacitor across r3 holds the follower's transconductance flat past the
  // stage's bandwidth, so the follower has no pole here
  localparam real CNEG = AF * AM * C1 * R2 / R3;
  localparam real RATIO = CNEG / CNODE;

  real gate;
  real v;
  real dvdt;
  real w_y, w_z;
  real drive;
  real cneg;

  // differential input at the gates
  always_comb begin
    if (tst_en) drive = (tst_pol ? 2.0 : -2.0) * TAP_IN * vdd;
    else        drive = inp - inn;
  end

  // each pole is integrated exactly over one step, the node by its slope
  real k_in, k_y, k_z;

  initial begin
    k_in = 1.0 - $exp(-TWO_PI * F_IN * DT);
    k_y  = 1.0 - $exp(-TWO_PI * F_Y * DT);
    k_z  = 1.0 - $exp(-TWO_PI * F_Z * DT);
    gate = 0.0;
    v    = 0.0;
    dvdt = 0.0;
    w_y  = 0.0;
    w_z  = 0.0;
  end

  // cnode dv/dt = gm (vg + vos) / 2 - v / rout + cneg h(s) dv/dt
  always #(STEP) begin
    cneg = cancel_en ? CNEG : 0.0;
    gate = gate + k_in * (drive - gate);
    dvdt = (GM * (gate + VOS) / 2.0 - v / ROUT + cneg * w_z) / CNODE;
    v    = v + DT * dvdt;
    w_y  = w_y + k_y * (dvdt - w_y);
    w_z  = w_z + k_z * (w_y - w_z);
  end

  assign outp = VCM + v;
  assign outn = VCM - v;

  // ladder taps and the channel under test
  real tap_cm, tap_ref, channel;
  real signal_sample, reference_sample;
  real signal_top, reference_top;

  assign tap_cm  = TAP_CM * vdd;
  assign tap_ref = tap_cm + (tst_pol ? 1.0 : -1.0) * TAP_REF * vdd;

  always_comb begin
    case (mux_sel)
      2'b01:   channel = outp;
      2'b10:   channel = tap_cm + gate / 2.0;
      default: channel = tap_cm;
    endcase
  end

  // bottom plates track until tst_hold opens the top plates
  always @(*) begin
    if (!tst_hold) begin
      signal_sample    = channel;
      reference_sample = tap_ref;
    end
  end

  assign signal_top    = tst_hold ? tap_cm + channel - signal_sample : tap_cm;
  assign reference_top = tst_hold ? tap_cm + tap_ref - reference_sample : tap_cm;

  // strongarm with its sr latch
  initial comp_q = 1'b0;

  always @(posedge comp_clk) begin
    if (tst_en) comp_q <= (signal_top - reference_top + VOS_COMP > 0.0);
  end

endmodule
