`timescale 1ns / 1fs

// small-signal sweep of the model: a sine at each frequency, and the output's
// complex amplitude by correlation over whole periods once it has settled
module bandwidth_tb #(
  parameter real GM = 14.0e-3,
  parameter real ROUT = 780.0,
  parameter real CNODE = 300.0e-15,
  parameter real F_IN = 12.0e9,
  parameter real C1 = 150.0e-15,
  parameter real R2 = 600.0,
  parameter real R3 = 300.0,
  parameter real AF = 0.75,
  parameter real AM = 0.95,
  parameter real F_Y = 3.5e9,
  parameter real F_Z = 2.5e9,
  parameter real STEP = 0.5e-3,
  parameter bit CANCEL = 1'b1,
  parameter real F_START = 100.0e6,
  parameter real F_STOP = 10.0e9,
  parameter int POINTS_PER_DECADE = 20
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real AMPLITUDE = 1.0e-3;

  real vdd, inp, inn, outp, outn;
  logic cancel_en;
  logic comp_q;

  norvic_model #(
    .GM(GM), .ROUT(ROUT), .CNODE(CNODE), .F_IN(F_IN),
    .C1(C1), .R2(R2), .R3(R3), .AF(AF), .AM(AM),
    .F_Y(F_Y), .F_Z(F_Z), .STEP(STEP)
  ) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .cancel_en(cancel_en), .tst_en(1'b0), .tst_pol(1'b0), .tst_hold(1'b0),
    .mux_sel(2'b00), .comp_clk(1'b0), .comp_q(comp_q)
  );

  real frequency, period, start, settled, stop, angle;
  real in_phase, quadrature, vod;
  int samples, points;

  initial begin
    vdd = 1.2;
    cancel_en = CANCEL;

    // low-frequency gain from a held input
    inp = 0.9 + AMPLITUDE / 2.0;
    inn = 0.9 - AMPLITUDE / 2.0;
    #(20.0);
    $display("model.dc_gain = %.9g", (outp - outn) / AMPLITUDE);
    $display("model.ratio = %.9g", CANCEL ? dut.RATIO : 0.0);

    // settle for 3 ns or two periods, whichever is longer, then measure four
    points = 0;
    frequency = F_START;
    while (frequency <= F_STOP * 1.0001) begin
      period = 1.0e9 / frequency;
      start = $realtime;
      settled = start + period * ($rtoi(3.0 / period) + 2);
      stop = settled + 4.0 * period;
      in_phase = 0.0;
      quadrature = 0.0;
      samples = 0;
      while ($realtime < stop - STEP / 2.0) begin
        angle = TWO_PI * ($realtime - start) / period;
        inp = 0.9 + AMPLITUDE / 2.0 * $sin(angle);
        inn = 0.9 - AMPLITUDE / 2.0 * $sin(angle);
        #(STEP);
        if ($realtime > settled) begin
          vod = outp - outn;
          angle = TWO_PI * ($realtime - start) / period;
          in_phase = in_phase + vod * $sin(angle);
          quadrature = quadrature + vod * $cos(angle);
          samples++;
        end
      end
      $display("model.point %.9g %.9g %.9g", frequency,
               2.0 * in_phase / samples / AMPLITUDE, 2.0 * quadrature / samples / AMPLITUDE);
      points++;
      frequency = F_START * 10.0 ** (points / real'(POINTS_PER_DECADE));
    end
    $finish;
  end

endmodule
