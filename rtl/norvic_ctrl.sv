`timescale 1ns / 1ps

// frames are shifted msb first, one bit on every rising clk edge while sen
// is high, so a tester drives sdi and reads sdo between rising edges. sdo
// carries the status as it stood at the last rising clk edge before sen rose,
// so a frame that begins in the cycle after a start frame still reads the
// status from before the start.
module norvic_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       sen,
  output logic       sdo,
  input  logic       comp_q,
  output logic       cancel_en,
  output logic       tst_en,
  output logic       tst_pol,
  output logic       tst_hold,
  output logic [1:0] mux_sel,
  output logic       comp_clk
);

  localparam int SETTLE_CYCLES = 16;
  localparam int RESOLVE_CYCLES = 3;

  typedef enum logic [2:0] {
    IDLE,
    SAMPLE,
    HOLD,
    SETTLE,
    COMPARE,
    RESOLVE
  } state_t;

  logic [1:0] reset_sync;
  logic       reset_n;

  logic [7:0] shift;
  logic       sen_q;
  logic       frame_end;
  logic       write;
  logic       check_start;
  logic [7:0] status;

  state_t     state;
  logic [3:0] count;
  logic       busy;
  logic       done;
  logic       pass;
  logic [1:0] comp_sync;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // serial port
  assign frame_end   = sen_q && !sen;
  assign write       = frame_end && !busy;
  assign check_start = write && shift[3] && (shift[2:1] == 2'b01 || shift[2:1] == 2'b10);

  assign status = {2'b00, pass, done, busy, mux_sel, cancel_en};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      shift     <= 8'h00;
      sen_q     <= 1'b0;
      cancel_en <= 1'b1;
      mux_sel   <= 2'b00;
    end else begin
      sen_q <= sen;

      // the status is reloaded on every edge while sen is low, so a frame
      // reads the status as it stood at the last rising edge before sen rose:
      // a frame that begins in the cycle after a start frame's write edge
      // still reads the status from before the start
      if (sen) shift <= {shift[6:0], sdi};
      else     shift <= status;

      // a frame that ends during a check changes nothing, to keep the channel
      // and cancellation steady until the decision is taken
      if (write) begin
        cancel_en <= shift[0];
        mux_sel   <= shift[2:1];
      end
    end
  end

  assign sdo = shift[7];

  // comparator synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) comp_sync <= 2'b00;
    else          comp_sync <= {comp_sync[0], comp_q};
  end

  // check sequence
  assign busy = (state != IDLE);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= IDLE;
      count    <= '0;
      tst_en   <= 1'b0;
      tst_pol  <= 1'b0;
      tst_hold <= 1'b0;
      comp_clk <= 1'b0;
      done     <= 1'b0;
      pass     <= 1'b0;
    end else begin
      count <= count + 1'b1;
      case (state)
        IDLE: begin
          count <= '0;
          if (check_start) begin
            state    <= SAMPLE;
            tst_en   <= 1'b1;
            tst_pol  <= 1'b0;
            tst_hold <= 1'b0;
            done     <= 1'b0;
            pass     <= 1'b0;
          end
        end

        SAMPLE: begin
          if (count == SETTLE_CYCLES - 1) begin
            state    <= HOLD;
            count    <= '0;
            tst_hold <= 1'b1;
          end
        end

        HOLD: begin
          state   <= SETTLE;
          count   <= '0;
          tst_pol <= 1'b1;
        end

        SETTLE: begin
          if (count == SETTLE_CYCLES - 1) begin
            state    <= COMPARE;
            count    <= '0;
            comp_clk <= 1'b1;
          end
        end

        COMPARE: begin
          state    <= RESOLVE;
          count    <= '0;
          comp_clk <= 1'b0;
        end

        // comp_q enters the synchroniser on the edge after comp_clk falls
        RESOLVE: begin
          if (count == RESOLVE_CYCLES - 1) begin
            state    <= IDLE;
            count    <= '0;
            tst_en   <= 1'b0;
            tst_pol  <= 1'b0;
            tst_hold <= 1'b0;
            done     <= 1'b1;
            pass     <= comp_sync[1];
          end
        end

        default: begin
          state    <= IDLE;
          count    <= '0;
          tst_en   <= 1'b0;
          tst_pol  <= 1'b0;
          tst_hold <= 1'b0;
          comp_clk <= 1'b0;
        end
      endcase
    end
  end

endmodule
