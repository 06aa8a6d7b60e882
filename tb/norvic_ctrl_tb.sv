`timescale 1ns / 1ps

// controller and model of one part, with a monitor of its test outputs
module norvic_part #(
  parameter NAME = "part",
  parameter real GAIN_DB = 12.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       sen,
  input  int         cycle,
  output logic       sdo,
  output logic       cancel_en,
  output logic       tst_en,
  output logic       tst_pol,
  output logic       tst_hold,
  output logic [1:0] mux_sel,
  output logic       comp_clk
);

  localparam real ROUT = 780.0;
  localparam real GM = 10.0 ** (GAIN_DB / 20.0) / ROUT;
  localparam int SETTLE_CYCLES = 16;
  localparam int RESOLVE_CYCLES = 3;

  real  vdd, inp, inn, outp, outn;
  logic comp_q;

  initial begin
    vdd = 1.2;
    inp = 0.9;
    inn = 0.9;
  end

  norvic_ctrl controller (.*);

  norvic_model #(
    .GM   (GM),
    .ROUT (ROUT),
    .STEP (1.0e-3)
  ) model (
    .vdd       (vdd),
    .inp       (inp),
    .inn       (inn),
    .outp      (outp),
    .outn      (outn),
    .cancel_en (cancel_en),
    .tst_en    (tst_en),
    .tst_pol   (tst_pol),
    .tst_hold  (tst_hold),
    .mux_sel   (mux_sel),
    .comp_clk  (comp_clk),
    .comp_q    (comp_q)
  );

  // edges of the test outputs, taken at the falling clk edge to stay clear of
  // the controller's own updates
  int en_rises = 0, clock_pulses = 0, moves = 0;
  int start_errors = 0, hold_errors = 0, pol_errors = 0, clock_errors = 0;
  int en_rise_at = -1, en_fall_at = -1;
  int hold_rise_at = -1, hold_fall_at = -1;
  int pol_rise_at = -1, pol_fall_at = -1;
  int clock_rise_at = -1, clock_fall_at = -1;

  logic       en_q = 1'b0, hold_q = 1'b0, pol_q = 1'b0, clock_q = 1'b0;
  logic [2:0] setting_q = 3'b000;

  always @(negedge clk) begin
    if (tst_en === 1'b1 && en_q !== 1'b1) begin
      en_rises++;
      en_rise_at = cycle;
      if (tst_hold !== 1'b0 || tst_pol !== 1'b0) start_errors++;
    end
    if (tst_en !== 1'b1 && en_q === 1'b1) en_fall_at = cycle;

    if (tst_hold === 1'b1 && hold_q !== 1'b1) begin
      hold_rise_at = cycle;
      if (tst_en !== 1'b1 || tst_pol !== 1'b0) hold_errors++;
    end
    if (tst_hold !== 1'b1 && hold_q === 1'b1) hold_fall_at = cycle;

    if (tst_pol === 1'b1 && pol_q !== 1'b1) begin
      pol_rise_at = cycle;
      if (tst_en !== 1'b1 || tst_hold !== 1'b1) pol_errors++;
    end
    if (tst_pol !== 1'b1 && pol_q === 1'b1) pol_fall_at = cycle;

    if (comp_clk === 1'b1 && clock_q !== 1'b1) begin
      clock_pulses++;
      clock_rise_at = cycle;
      if (tst_en !== 1'b1 || tst_hold !== 1'b1 || tst_pol !== 1'b1) clock_errors++;
    end
    if (comp_clk !== 1'b1 && clock_q === 1'b1) clock_fall_at = cycle;

    if (en_q === 1'b1 && tst_en === 1'b1 && {cancel_en, mux_sel} !== setting_q) moves++;

    en_q      = tst_en;
    hold_q    = tst_hold;
    pol_q     = tst_pol;
    clock_q   = comp_clk;
    setting_q = {cancel_en, mux_sel};
  end

  int en_rises_0, clock_pulses_0, moves_0;
  int start_errors_0, hold_errors_0, pol_errors_0, clock_errors_0;

  task automatic snapshot();
    en_rises_0     = en_rises;
    clock_pulses_0 = clock_pulses;
    moves_0        = moves;
    start_errors_0 = start_errors;
    hold_errors_0  = hold_errors;
    pol_errors_0   = pol_errors;
    clock_errors_0 = clock_errors;
  endtask

  task automatic expect_int(input string label, input string what, input int got, input int expected,
                            inout int errors);
    if (got != expected) begin
      $display("fail: %0s: %0s: %0s is %0d, expected %0d", NAME, label, what, got, expected);
      errors++;
    end
  endtask

  // one check since the last snapshot, started on the edge that ended the frame
  task automatic expect_sequence(input string label, input int start, output int errors);
    errors = 0;
    expect_int(label, "checks started", en_rises - en_rises_0, 1, errors);
    expect_int(label, "comp_clk pulses", clock_pulses - clock_pulses_0, 1, errors);
    expect_int(label, "tst_en rise after the frame end, cycles", en_rise_at - start, 0, errors);
    expect_int(label, "tst_en to tst_hold, cycles", hold_rise_at - en_rise_at, SETTLE_CYCLES, errors);
    expect_int(label, "tst_hold to tst_pol, cycles", pol_rise_at - hold_rise_at, 1, errors);
    expect_int(label, "tst_pol to comp_clk, cycles", clock_rise_at - pol_rise_at, SETTLE_CYCLES, errors);
    expect_int(label, "comp_clk width, cycles", clock_fall_at - clock_rise_at, 1, errors);
    expect_int(label, "comp_clk fall to tst_en fall, cycles", en_fall_at - clock_fall_at,
               RESOLVE_CYCLES, errors);
    expect_int(label, "tst_hold fall against tst_en fall, cycles", hold_fall_at - en_fall_at, 0, errors);
    expect_int(label, "tst_pol fall against tst_en fall, cycles", pol_fall_at - en_fall_at, 0, errors);
    expect_int(label, "tst_en rises with tst_hold or tst_pol high", start_errors - start_errors_0, 0,
               errors);
    expect_int(label, "tst_hold rises outside tst_en or after tst_pol", hold_errors - hold_errors_0, 0,
               errors);
    expect_int(label, "tst_pol rises outside tst_en or before tst_hold", pol_errors - pol_errors_0, 0,
               errors);
    expect_int(label, "comp_clk rises outside the held phase", clock_errors - clock_errors_0, 0,
               errors);
    expect_int(label, "mux_sel or cancel_en moves during the check", moves - moves_0, 0, errors);
  endtask

  // pins, each bit must be known and equal
  task automatic expect_pins(input string label, input logic expected_cancel, input logic [1:0] expected_mux,
                             input logic expected_en, input logic expected_pol, input logic expected_hold,
                             input logic expected_clock, input logic expected_sdo, output int errors);
    logic [7:0] got, expected;
    string      names [8];

    names = '{"sdo", "comp_clk", "tst_hold", "tst_pol", "tst_en", "mux_sel[0]", "mux_sel[1]", "cancel_en"};
    got = {cancel_en, mux_sel, tst_en, tst_pol, tst_hold, comp_clk, sdo};
    expected = {expected_cancel, expected_mux, expected_en, expected_pol, expected_hold, expected_clock,
                expected_sdo};
    errors = 0;
    for (int i = 0; i < 8; i++) begin
      if (got[i] !== expected[i]) begin
        $display("fail: %0s: %0s: %0s is %b, expected %b", NAME, label, names[i], got[i], expected[i]);
        errors++;
      end
    end
  endtask

endmodule


module norvic_ctrl_tb;

  localparam int CHECK_CYCLES = 45;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sdi = 1'b0;
  logic sen = 1'b0;
  int   cycle = 0;
  int   failures = 0;

  logic       sdo_good, sdo_bad;
  logic       cancel_good, cancel_bad;
  logic       en_good, en_bad, pol_good, pol_bad, hold_good, hold_bad, clock_good, clock_bad;
  logic [1:0] mux_good, mux_bad;

  // 100 MHz test clock
  always #5 clk = ~clk;

  always @(posedge clk) cycle++;

  // 12 dB passes the 9 dB threshold and 7 dB does not
  norvic_part #(.NAME("good"), .GAIN_DB(12.0)) good (
    .clk (clk), .rst_n (rst_n), .sdi (sdi), .sen (sen), .cycle (cycle),
    .sdo (sdo_good), .cancel_en (cancel_good), .tst_en (en_good), .tst_pol (pol_good),
    .tst_hold (hold_good), .mux_sel (mux_good), .comp_clk (clock_good)
  );

  norvic_part #(.NAME("bad"), .GAIN_DB(7.0)) bad (
    .clk (clk), .rst_n (rst_n), .sdi (sdi), .sen (sen), .cycle (cycle),
    .sdo (sdo_bad), .cancel_en (cancel_bad), .tst_en (en_bad), .tst_pol (pol_bad),
    .tst_hold (hold_bad), .mux_sel (mux_bad), .comp_clk (clock_bad)
  );

  // msb first, sdi set and sdo read between rising edges. padding bits go
  // ahead of the data and stretch the frame, the status is read from the
  // first eight
  task automatic frame(input logic [7:0] data, input int padding, output logic [7:0] status_good,
                       output logic [7:0] status_bad);
    logic [7:0] bits_good, bits_bad;
    for (int i = padding + 7; i >= 0; i--) begin
      @(negedge clk);
      sen = 1'b1;
      sdi = (i > 7) ? 1'b0 : data[i];
      if (i >= padding) begin
        bits_good[i - padding] = sdo_good;
        bits_bad[i - padding]  = sdo_bad;
      end
    end
    @(negedge clk);
    sen = 1'b0;
    sdi = 1'b0;
    @(negedge clk);
    status_good = bits_good;
    status_bad  = bits_bad;
  endtask

  function automatic void expect_status(input string part, input string label, input logic [7:0] got,
                                        input logic [7:0] expected);
    if (got[0] !== expected[0])
      fail_line(part, label, "cancel_en", $sformatf("%b", got[0]), $sformatf("%b", expected[0]));
    if (got[2:1] !== expected[2:1])
      fail_line(part, label, "mux_sel", $sformatf("%b", got[2:1]), $sformatf("%b", expected[2:1]));
    if (got[3] !== expected[3])
      fail_line(part, label, "busy", $sformatf("%b", got[3]), $sformatf("%b", expected[3]));
    if (got[4] !== expected[4])
      fail_line(part, label, "done", $sformatf("%b", got[4]), $sformatf("%b", expected[4]));
    if (got[5] !== expected[5])
      fail_line(part, label, "pass", $sformatf("%b", got[5]), $sformatf("%b", expected[5]));
    if (got[7:6] !== expected[7:6])
      fail_line(part, label, "reserved bits", $sformatf("%b", got[7:6]), $sformatf("%b", expected[7:6]));
  endfunction

  function automatic void fail_line(input string part, input string label, input string field,
                                    input string got, input string expected);
    $display("fail: %0s: %0s: status %0s reads %0s, expected %0s", part, label, field, got, expected);
    failures++;
  endfunction

  task automatic expect_both(input string label, input logic [7:0] got_good, input logic [7:0] got_bad,
                             input logic [7:0] expected_good, input logic [7:0] expected_bad);
    expect_status("good", label, got_good, expected_good);
    expect_status("bad", label, got_bad, expected_bad);
  endtask

  function automatic void expect_true(input string label, input logic condition);
    if (condition !== 1'b1) begin
      $display("fail: %0s", label);
      failures++;
    end
  endfunction

  task automatic pins_both(input string label, input logic cancel, input logic [1:0] mux, input logic en,
                           input logic pol, input logic hold, input logic clock, input logic serial);
    int errors;
    good.expect_pins(label, cancel, mux, en, pol, hold, clock, serial, errors);
    failures += errors;
    bad.expect_pins(label, cancel, mux, en, pol, hold, clock, serial, errors);
    failures += errors;
  endtask

  task automatic reset_pins(input string label);
    pins_both(label, 1'b1, 2'b00, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  // start frame, returns the frame-end edge and the status it read
  task automatic start_check(input logic [1:0] channel, input logic cancel, output int start,
                             output logic [7:0] status_good, output logic [7:0] status_bad);
    good.snapshot();
    bad.snapshot();
    frame({4'b0000, 1'b1, channel, cancel}, 0, status_good, status_bad);
    start = cycle;
  endtask

  task automatic wait_until(input int target);
    while (cycle < target) @(negedge clk);
  endtask

  task automatic sequence_both(input string label, input int start);
    int errors;
    good.expect_sequence(label, start, errors);
    failures += errors;
    bad.expect_sequence(label, start, errors);
    failures += errors;
  endtask

  // expected status bytes
  function automatic logic [7:0] status_of(input logic pass, input logic done, input logic busy,
                                           input logic [1:0] mux, input logic cancel);
    return {2'b00, pass, done, busy, mux, cancel};
  endfunction

  logic [7:0] status_good, status_bad, previous;
  logic [7:0] settings [8];
  int         start, frame_end, rises_good, rises_bad;

  initial begin
    // reset values
    repeat (3) @(negedge clk);
    reset_pins("outputs in reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    reset_pins("outputs after reset");

    frame(8'h01, 0, status_good, status_bad);
    expect_both("status after reset", status_good, status_bad, 8'h01, 8'h01);

    // cancel_en and every mux_sel value, read back by the next frame
    settings = '{8'h00, 8'h02, 8'h04, 8'h06, 8'h07, 8'h05, 8'h03, 8'h01};
    previous = 8'h01;
    foreach (settings[i]) begin
      frame(settings[i], 0, status_good, status_bad);
      expect_both($sformatf("read back of %02h", previous), status_good, status_bad, previous, previous);
      pins_both($sformatf("pins after writing %02h", settings[i]), settings[i][0], settings[i][2:1],
                1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
      previous = settings[i];
    end

    // the read-only and reserved bits take no write
    frame(8'hf4, 0, status_good, status_bad);
    frame(8'h01, 0, status_good, status_bad);
    expect_both("write of f4 reads as 04", status_good, status_bad, 8'h04, 8'h04);

    // start on 00 and on 11 starts nothing
    good.snapshot();
    bad.snapshot();
    frame(8'h09, 0, status_good, status_bad);
    repeat (CHECK_CYCLES) @(negedge clk);
    frame(8'h0f, 0, status_good, status_bad);
    expect_both("start on 00", status_good, status_bad, 8'h01, 8'h01);
    repeat (CHECK_CYCLES) @(negedge clk);
    frame(8'h01, 0, status_good, status_bad);
    expect_both("start on 11", status_good, status_bad, 8'h07, 8'h07);
    expect_true("good: start on 00 or 11 raised tst_en", good.en_rises == good.en_rises_0);
    expect_true("bad: start on 00 or 11 raised tst_en", bad.en_rises == bad.en_rises_0);

    // channel 01, busy read during the check
    start_check(2'b01, 1'b1, start, status_good, status_bad);
    pins_both("channel 01 just started", 1'b1, 2'b01, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
    frame(8'h03, 0, status_good, status_bad);
    expect_both("channel 01 busy", status_good, status_bad, 8'h0b, 8'h0b);
    wait_until(start + CHECK_CYCLES);
    sequence_both("channel 01", start);
    frame(8'h03, 0, status_good, status_bad);
    expect_both("channel 01 result", status_good, status_bad, status_of(1, 1, 0, 2'b01, 1),
                status_of(0, 1, 0, 2'b01, 1));

    // channel 01 with cancellation off
    start_check(2'b01, 1'b0, start, status_good, status_bad);
    wait_until(start + CHECK_CYCLES);
    sequence_both("channel 01 cancellation off", start);
    frame(8'h02, 0, status_good, status_bad);
    expect_both("channel 01 cancellation off result", status_good, status_bad,
                status_of(1, 1, 0, 2'b01, 0), status_of(0, 1, 0, 2'b01, 0));

    // a second start during a check is ignored
    start_check(2'b01, 1'b1, start, status_good, status_bad);
    frame(8'h0b, 0, status_good, status_bad);
    expect_both("second start, status during the check", status_good, status_bad, 8'h0b, 8'h0b);
    wait_until(start + 2 * CHECK_CYCLES);
    sequence_both("second start", start);
    frame(8'h03, 0, status_good, status_bad);
    expect_both("second start result", status_good, status_bad, status_of(1, 1, 0, 2'b01, 1),
                status_of(0, 1, 0, 2'b01, 1));

    // channel 10 is the gate at unity gain
    start_check(2'b10, 1'b1, start, status_good, status_bad);
    wait_until(start + CHECK_CYCLES);
    sequence_both("channel 10", start);
    frame(8'h05, 0, status_good, status_bad);
    expect_both("channel 10 result", status_good, status_bad, status_of(0, 1, 0, 2'b10, 1),
                status_of(0, 1, 0, 2'b10, 1));

    // a frame for channel 10 with start, cancellation off, ending in the hold phase
    start_check(2'b01, 1'b1, start, status_good, status_bad);
    frame(8'h0c, 16, status_good, status_bad);
    frame_end = cycle;
    expect_both("channel switch, status during the check", status_good, status_bad, 8'h0b, 8'h0b);
    expect_true("bench: switching frame did not end in the hold phase",
                hold_good === 1'b1 && pol_good === 1'b1 && good.clock_pulses == good.clock_pulses_0
                && frame_end - good.hold_rise_at >= 5 && frame_end - good.hold_rise_at <= 14);
    pins_both("channel switch, pins after the frame", 1'b1, 2'b01, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0);
    wait_until(start + CHECK_CYCLES);
    sequence_both("channel switch", start);
    pins_both("channel switch, pins after the check", 1'b1, 2'b01, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
    frame(8'h03, 0, status_good, status_bad);
    expect_both("channel switch result", status_good, status_bad, status_of(1, 1, 0, 2'b01, 1),
                status_of(0, 1, 0, 2'b01, 1));

    // successive checks, each result read once by the next frame
    start_check(2'b01, 1'b1, start, status_good, status_bad);
    wait_until(start + CHECK_CYCLES);
    sequence_both("successive 01", start);
    start_check(2'b10, 1'b1, start, status_good, status_bad);
    expect_both("successive 01 result", status_good, status_bad, status_of(1, 1, 0, 2'b01, 1),
                status_of(0, 1, 0, 2'b01, 1));
    wait_until(start + CHECK_CYCLES);
    sequence_both("successive 10", start);
    start_check(2'b01, 1'b1, start, status_good, status_bad);
    expect_both("successive 10 result after a pass", status_good, status_bad,
                status_of(0, 1, 0, 2'b10, 1), status_of(0, 1, 0, 2'b10, 1));
    wait_until(start + CHECK_CYCLES);
    sequence_both("successive 01 after 10", start);
    frame(8'h03, 0, status_good, status_bad);
    expect_both("successive 01 result after a fail", status_good, status_bad,
                status_of(1, 1, 0, 2'b01, 1), status_of(0, 1, 0, 2'b01, 1));

    // reset in the hold phase of a check
    start_check(2'b01, 1'b1, start, status_good, status_bad);
    wait_until(start + 24);
    pins_both("before the reset in a check", 1'b1, 2'b01, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0);
    rst_n = 1'b0;
    #1;
    reset_pins("outputs at the reset in a check");
    repeat (3) @(negedge clk);
    reset_pins("outputs in the reset in a check");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    reset_pins("outputs after the reset in a check");
    rises_good = good.en_rises;
    rises_bad = bad.en_rises;
    frame(8'h01, 0, status_good, status_bad);
    expect_both("status after the reset in a check", status_good, status_bad, 8'h01, 8'h01);
    expect_true("good: a check ran on after the reset", good.en_rises == rises_good && en_good === 1'b0);
    expect_true("bad: a check ran on after the reset", bad.en_rises == rises_bad && en_bad === 1'b0);
    start_check(2'b01, 1'b1, start, status_good, status_bad);
    wait_until(start + CHECK_CYCLES);
    sequence_both("channel 01 after the reset", start);
    frame(8'h03, 0, status_good, status_bad);
    expect_both("channel 01 result after the reset", status_good, status_bad,
                status_of(1, 1, 0, 2'b01, 1), status_of(0, 1, 0, 2'b01, 1));

    $display("failures = %0d", failures);
    $finish(0);
  end

  // a hung bench prints no figure
  initial begin
    #100us;
    $display("fail: time-out at cycle %0d", cycle);
    $fatal(1);
  end

endmodule
