`timescale 1ns / 1ps

module gaincheck_tester #(
  parameter int POLLS = 8,
  parameter int CHECKS = 4,
  // channel of check k in bits 2k+1:2k
  parameter logic [2*CHECKS-1:0] CHANNELS = 8'b01_01_10_01
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              sdo,
  output logic              sdi,
  output logic              sen,
  output logic [CHECKS-1:0] ended,
  output logic [CHECKS-1:0] done,
  output logic [CHECKS-1:0] pass
);

  // msb first, sdi set and sdo read between rising edges
  task automatic frame(input logic [7:0] data, output logic [7:0] status);
    for (int i = 7; i >= 0; i--) begin
      @(negedge clk);
      sen       = 1'b1;
      sdi       = data[i];
      status[i] = sdo;
    end
    @(negedge clk);
    sen = 1'b0;
    sdi = 1'b0;
    @(negedge clk);
  endtask

  // start bit, channel, cancellation on
  task automatic check(input logic [1:0] channel, output logic finished, output logic decision);
    logic [7:0] status;
    finished = 1'b0;
    decision = 1'b0;
    frame({4'b0000, 1'b1, channel, 1'b1}, status);
    for (int poll = 0; poll < POLLS && !finished; poll++) begin
      frame({5'b00000, channel, 1'b1}, status);
      if (status[4] && !status[3]) begin
        finished = 1'b1;
        decision = status[5];
      end
    end
  endtask

  // the deck stops where a check has ended, with or without done, to change
  // its output load before the next check samples
  initial begin
    logic finished;
    logic decision;

    sdi   = 1'b0;
    sen   = 1'b0;
    ended = '0;
    done  = '0;
    pass  = '0;

    wait (rst_n === 1'b1);
    repeat (4) @(negedge clk);

    for (int k = 0; k < CHECKS; k++) begin
      check(CHANNELS[2*k +: 2], finished, decision);
      pass[k]  = decision;
      done[k]  = finished;
      ended[k] = 1'b1;
      @(negedge clk);
    end
  end

endmodule
