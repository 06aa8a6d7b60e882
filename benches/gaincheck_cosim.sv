`timescale 1ns / 1ps

// d_cosim maps each vector msb first onto the bracketed nodes of the deck.
// one vector each way keeps that order whatever order the ports get.
module gaincheck_cosim (
  input  logic [1:0]  pins_in,
  output logic [18:0] pins_out
);

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp_q;

  logic       sdi;
  logic       sen;
  logic       sdo;

  logic       cancel_en;
  logic       tst_en;
  logic       tst_pol;
  logic       tst_hold;
  logic [1:0] mux_sel;
  logic       comp_clk;

  logic [3:0] ended;
  logic [3:0] done;
  logic [3:0] pass;

  // 100 MHz test clock
  always #5 clk = ~clk;

  assign rst_n  = pins_in[1];
  assign comp_q = pins_in[0];

  assign pins_out = {cancel_en, tst_en, tst_pol, tst_hold, mux_sel[1], mux_sel[0], comp_clk,
                     ended, done, pass};

  norvic_ctrl controller (
    .clk       (clk),
    .rst_n     (rst_n),
    .sdi       (sdi),
    .sen       (sen),
    .sdo       (sdo),
    .comp_q    (comp_q),
    .cancel_en (cancel_en),
    .tst_en    (tst_en),
    .tst_pol   (tst_pol),
    .tst_hold  (tst_hold),
    .mux_sel   (mux_sel),
    .comp_clk  (comp_clk)
  );

  gaincheck_tester tester (
    .clk   (clk),
    .rst_n (rst_n),
    .sdo   (sdo),
    .sdi   (sdi),
    .sen   (sen),
    .ended (ended),
    .done  (done),
    .pass  (pass)
  );

endmodule
