`timescale 1ns / 1ps

module norvic_ctrl_reset_tb;

  localparam int UNKNOWN_CYCLES = 5;
  localparam int RANDOM_CYCLES = 5;
  localparam int RUN_CYCLES = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       sdi = 1'bx;
  logic       sen = 1'bx;
  logic       comp_q = 1'bx;

  logic       sdo, cancel_en, tst_en, tst_pol, tst_hold, comp_clk;
  logic [1:0] mux_sel;

  int         unknowns = 0;
  int         checks = 0;
  int         seed = 32'h4e56;
  logic       in_reset = 1'b1;
  logic [7:0] outputs;
  string      names [8];

  // 100 MHz test clock
  always #5 clk = ~clk;

  norvic_ctrl controller (.*);

  always @(posedge tst_en) if (!in_reset) checks++;

  assign outputs = {sdo, cancel_en, tst_en, tst_pol, tst_hold, mux_sel, comp_clk};

  task automatic check_outputs(input int cycle);
    for (int i = 0; i < 8; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        $display("fail: %0s is %b %0s, cycle %0d", names[i], outputs[i],
                 in_reset ? "in reset" : "after reset", cycle);
        unknowns++;
      end
    end
  endtask

  // random inputs between rising edges
  task automatic drive_random();
    sdi    = $random(seed);
    sen    = $random(seed);
    comp_q = $random(seed);
  endtask

  initial begin
    names = '{"comp_clk", "mux_sel[0]", "mux_sel[1]", "tst_hold", "tst_pol", "tst_en", "cancel_en", "sdo"};

    // rst_n is unknown at power-up and falls before the first clk edge, so
    // only the asynchronous reset can clear the outputs by the first check
    #2 rst_n = 1'b0;
    @(posedge clk);
    for (int cycle = 0; cycle < UNKNOWN_CYCLES + RANDOM_CYCLES; cycle++) begin
      @(negedge clk);
      check_outputs(cycle);
      if (cycle >= UNKNOWN_CYCLES) drive_random();
    end

    // release between edges, away from the clock
    @(posedge clk);
    #3;
    rst_n = 1'b1;
    in_reset = 1'b0;

    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge clk);
      check_outputs(cycle);
      drive_random();
    end

    $display("checks started by the random frames after reset: %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
