// core-domain controller of the BerylTap macro
`timescale 1ns / 1ps

module beryl_ctrl #(
    parameter int BREAK_TCK = 4,      // en low this long before sel or tm move
    parameter int SETTLE_TCK = 96,    // 1.92 us against the 1.6 V park step
    parameter int WAKE_TCK = 256      // 5.12 us against wakeup from pd
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ok,
    input  logic [2:0] req_sel,
    input  logic       req_tm,
    input  logic       req_en,
    input  logic       req_pd,
    output logic [2:0] sel,
    output logic       en,
    output logic       tm,
    output logic       pd,
    output logic       ready
);

  localparam int COUNT_BITS = $clog2(SETTLE_TCK + 1);
  localparam int WAKE_BITS = $clog2(WAKE_TCK + 1);

  typedef enum logic [1:0] {
    BREAK,
    SETTLE,
    DONE
  } state_t;

  // reset: asserted at once, released on a clock edge
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // ok comes from the vdda domain
  logic ok_meta, ok_sync;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ok_meta <= 1'b0;
      ok_sync <= 1'b0;
    end else begin
      ok_meta <= ok;
      ok_sync <= ok_meta;
    end
  end

  // the requested setting, and the one the macro holds
  logic [2:0] target_sel, sel_q;
  logic target_tm, target_pd, target_en, tm_q, pd_q, en_q;
  logic changed;
  assign changed = (req_sel != target_sel) || (req_tm != target_tm)
                   || (req_pd != target_pd) || ((req_en && !req_pd) != target_en);

  state_t state;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state      <= DONE;
      count      <= '0;
      target_sel <= '0;
      target_tm  <= 1'b0;
      target_pd  <= 1'b1;
      target_en  <= 1'b0;
      sel_q      <= '0;
      tm_q       <= 1'b0;
      pd_q       <= 1'b1;
      en_q       <= 1'b0;
    end else if (changed) begin
      // a new request restarts the break; power-down is always safe, so it acts at once
      target_sel <= req_sel;
      target_tm  <= req_tm;
      target_pd  <= req_pd;
      target_en  <= req_en && !req_pd;
      state      <= BREAK;
      count      <= '0;
      en_q       <= 1'b0;
      if (req_pd) pd_q <= 1'b1;
    end else begin
      case (state)
        BREAK: begin
          if (count == COUNT_BITS'(BREAK_TCK - 1)) begin
            sel_q <= target_sel;
            tm_q  <= target_tm;
            pd_q  <= target_pd;
            state <= SETTLE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end
        SETTLE: begin
          en_q <= target_en;
          if (count == COUNT_BITS'(SETTLE_TCK - 1)) state <= DONE;
          else count <= count + 1'b1;
        end
        default: ;
      endcase
    end
  end

  // wake timer: counts only while powered and ok, cleared otherwise
  logic [WAKE_BITS-1:0] wake;
  logic awake;
  assign awake = (wake == WAKE_BITS'(WAKE_TCK));
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) wake <= '0;
    else if (pd_q || !ok_sync) wake <= '0;
    else if (!awake) wake <= wake + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) ready <= 1'b0;
    else ready <= (state == DONE) && !changed && awake && ok_sync && !pd_q;
  end

  assign sel = sel_q;
  assign tm = tm_q;
  assign pd = pd_q;
  assign en = en_q;

endmodule
