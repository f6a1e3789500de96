`timescale 1ns / 1ps

module beryl_ctrl_reset_tb;

  localparam int T = 20;
  localparam int CYCLES = 3000;

  logic clk = 1'b0;
  logic rst_n, ok, req_tm, req_en, req_pd;
  logic [2:0] req_sel;
  logic [2:0] sel;
  logic en, tm, pd, ready;

  beryl_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .ok(ok),
      .req_sel(req_sel),
      .req_tm(req_tm),
      .req_en(req_en),
      .req_pd(req_pd),
      .sel(sel),
      .en(en),
      .tm(tm),
      .pd(pd),
      .ready(ready)
  );

  always #(T / 2) clk = ~clk;

  integer seed = 4711;
  function automatic int rnd(input int n);
    rnd = $unsigned($random(seed)) % n;
  endfunction

  task automatic randomise();
    ok = rnd(2);
    req_sel = rnd(8);
    req_tm = rnd(2);
    req_en = rnd(2);
    req_pd = rnd(2);
  endtask

  // counts cycles from the first reset on with any output bit x or z
  bit armed = 0;
  int unknowns = 0, samples = 0, early = 0, early_x = 0;

  // xor reduction: x if any bit is x or z ($isunknown of a concatenation misreads in icarus 13)
  function automatic bit unknown();
    unknown = (^{sel, en, tm, pd, ready}) === 1'bx;
  endfunction

  task automatic look();
    if (armed) begin
      samples++;
      if (unknown()) begin
        unknowns++;
        if (unknowns <= 10)
          $display("unknown at %0.0f ns: sel %b en %b tm %b pd %b ready %b", $realtime, sel, en, tm,
                   pd, ready);
      end
    end else begin
      early++;
      if (unknown()) early_x++;
    end
  endtask

  always @(negedge clk) look();
  always @(negedge rst_n) begin
    armed = 1;
    #0.001 look();
  end

  int low_left = 0;

  initial begin
    // no initialisation: every flop is unknown when reset is asserted, before the first edge
    rst_n = 1'b1;
    randomise();
    #6 look();
    #1 rst_n = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #(1 + rnd(18)) randomise();
    end
    rst_n = 1'b1;

    repeat (CYCLES) begin
      @(posedge clk);
      #(1 + rnd(18));
      if (rnd(8) == 0) randomise();
      if (low_left > 0) begin
        low_left--;
        if (low_left == 0) rst_n = 1'b1;
      end else if (rnd(300) == 0) begin
        rst_n = 1'b0;
        low_left = 1 + rnd(3);
      end
    end

    $display("outputs unknown before reset: %0d of %0d looks", early_x, early);
    $display("checked: %0d looks", samples);
    if (early_x == 0) $display("warning: the outputs were known before reset");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
