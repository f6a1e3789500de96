`timescale 1ns / 1ps

module beryl_ctrl_tb;

  localparam int T = 20;
  localparam int BREAK_TCK = 4;
  localparam int SETTLE_TCK = 96;
  localparam int WAKE_TCK = 256;
  localparam int RANDOM_CYCLES = 20000;
  localparam int AGE_MAX = 1000;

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

  // posedge at 10 + 20k, compare at each negedge
  always #(T / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int shown = 0;

  task automatic fail(input string what);
    failures++;
    if (shown < 20) begin
      $display("mismatch at %0.0f ns: %s", $realtime, what);
      shown++;
    end
  endtask

  // reference model: the age of the request held, in edges since it was taken
  int m_rel;
  bit m_ok1, m_ok2;
  bit [2:0] m_hsel;
  bit m_htm, m_hpd, m_hen;
  int m_age, m_wake;
  bit [2:0] m_sel;
  bit m_tm, m_pd, m_en, m_ready;

  task automatic m_reset();
    m_rel = 0;
    m_ok1 = 0;
    m_ok2 = 0;
    m_hsel = 0;
    m_htm = 0;
    m_hpd = 1;
    m_hen = 0;
    m_age = AGE_MAX;
    m_wake = 0;
    m_sel = 0;
    m_tm = 0;
    m_pd = 1;
    m_en = 0;
    m_ready = 0;
  endtask

  task automatic m_step();
    bit want_en, fresh, pd_was, ok_was, awake_was;
    want_en = req_en && !req_pd;
    fresh = (req_sel != m_hsel) || (req_tm != m_htm) || (req_pd != m_hpd) || (want_en != m_hen);
    pd_was = m_pd;
    ok_was = m_ok2;
    awake_was = (m_wake >= WAKE_TCK);

    // wake: run length of edges with pd low and ok synchronised high
    if (pd_was || !ok_was) m_wake = 0;
    else if (m_wake < WAKE_TCK) m_wake = m_wake + 1;
    m_ok2 = m_ok1;
    m_ok1 = ok;

    if (fresh) begin
      m_hsel = req_sel;
      m_htm = req_tm;
      m_hpd = req_pd;
      m_hen = want_en;
      m_age = 0;
      if (req_pd) m_pd = 1;
    end else if (m_age < AGE_MAX) begin
      m_age = m_age + 1;
    end

    // sel, tm and pd move once the break has lasted BREAK_TCK edges, en one edge later
    if (m_age == BREAK_TCK) begin
      m_sel = m_hsel;
      m_tm = m_htm;
      m_pd = m_hpd;
    end
    m_en = (m_age > BREAK_TCK) ? m_hen : 1'b0;
    m_ready = (m_age > BREAK_TCK + SETTLE_TCK) && awake_was && ok_was && !pd_was;
  endtask

  always @(posedge clk) begin
    if (rst_n !== 1'b1) m_reset();
    else if (m_rel < 2) m_rel = m_rel + 1;  // release passes two flops
    else m_step();
  end

  // rule records
  realtime t_en_fall = 0.0, t_move = 0.0, t_ok_fall = 0.0;
  bit reset_seen = 1;
  logic [2:0] last_sel;
  logic last_tm;
  always @(negedge en) t_en_fall = $realtime;
  always @(sel or tm) t_move = $realtime;
  always @(negedge ok) t_ok_fall = $realtime;
  always @(negedge rst_n) begin
    reset_seen = 1;
    #1;
    checks++;
    if (pd !== 1'b1 || en !== 1'b0 || ready !== 1'b0)
      fail($sformatf("reset not at once: pd %b en %b ready %b", pd, en, ready));
  end

  // coverage of the random part
  bit counting = 0;
  int cov_ready = 0, cov_en_rise = 0, cov_ok_drop = 0, cov_pd_rise = 0, cov_moves = 0;
  logic last_en, last_ready, last_pd;

  always @(negedge clk) begin
    if (rst_n !== 1'b1) m_reset();
    checks += 5;
    if (sel !== m_sel) fail($sformatf("sel %b, model %b", sel, m_sel));
    if (en !== m_en) fail($sformatf("en %b, model %b", en, m_en));
    if (tm !== m_tm) fail($sformatf("tm %b, model %b", tm, m_tm));
    if (pd !== m_pd) fail($sformatf("pd %b, model %b", pd, m_pd));
    if (ready !== m_ready) fail($sformatf("ready %b, model %b", ready, m_ready));

    // en low >= BREAK_TCK tck before sel or tm move
    if ((sel !== last_sel || tm !== last_tm) && !reset_seen && rst_n === 1'b1) begin
      checks++;
      if (en !== 1'b0 || t_move - t_en_fall < BREAK_TCK * T)
        fail($sformatf("sel or tm moved %0.1f ns after en fell, en %b", t_move - t_en_fall, en));
      if (counting) cov_moves++;
    end
    // ready low while pd
    checks++;
    if (pd === 1'b1 && ready !== 1'b0) fail("ready high with pd");
    // ready low within 3 tck of ok falling
    if (ok === 1'b0 && $realtime - t_ok_fall >= 3 * T) begin
      checks++;
      if (ready !== 1'b0)
        fail($sformatf("ready high %0.1f ns after ok fell", $realtime - t_ok_fall));
    end

    if (counting) begin
      if (ready === 1'b1) cov_ready++;
      if (en === 1'b1 && last_en === 1'b0) cov_en_rise++;
      if (pd === 1'b1 && last_pd === 1'b0) cov_pd_rise++;
      if (ready === 1'b0 && last_ready === 1'b1 && ok === 1'b0) cov_ok_drop++;
    end
    last_sel = sel;
    last_tm = tm;
    last_en = en;
    last_pd = pd;
    last_ready = ready;
    reset_seen = 0;
  end

  // stimulus: inputs move at offset d after a posedge, never on an edge
  int d = 5;
  task automatic step(input int n = 1);
    repeat (n) begin
      @(posedge clk);
      #(d);
    end
  endtask

  task automatic req(input logic [2:0] s, input logic t, input logic e, input logic p);
    req_sel = s;
    req_tm = t;
    req_en = e;
    req_pd = p;
  endtask

  task automatic do_reset(input int n);
    rst_n = 1'b0;
    step(n);
    rst_n = 1'b1;
  endtask

  integer seed = 20261225;
  function automatic int rnd(input int n);
    rnd = $unsigned($random(seed)) % n;
  endfunction

  int burst;
  int low_left;

  initial begin
    rst_n = 1'b0;
    ok = 1'b0;
    req(3'd0, 1'b0, 1'b0, 1'b1);
    step(3);
    rst_n = 1'b1;
    step(5);

    // wake: ok follows pd release as the bias would
    req(3'd3, 1'b0, 1'b1, 1'b0);
    step(40);
    ok = 1'b1;
    step(320);

    // channel change while ready, then requests at chosen ages of the one before
    req(3'd5, 1'b0, 1'b1, 1'b0);
    step(150);
    req(3'd6, 1'b0, 1'b1, 1'b0);
    step(2);
    req(3'd7, 1'b0, 1'b1, 1'b0);  // inside the break
    step(4);
    req(3'd1, 1'b0, 1'b1, 1'b0);  // on the edge where sel would move
    step(5);
    req(3'd2, 1'b0, 1'b1, 1'b0);  // on the edge where en would rise
    step(50);
    req(3'd3, 1'b0, 1'b1, 1'b0);  // inside the settle window
    step(BREAK_TCK + SETTLE_TCK);
    req(3'd4, 1'b0, 1'b1, 1'b0);  // on the edge where ready would rise
    step(110);
    req(3'd4, 1'b0, 1'b0, 1'b0);  // en off alone
    step(110);
    req(3'd4, 1'b0, 1'b1, 1'b0);
    step(110);

    // tm changes
    req(3'd1, 1'b1, 1'b1, 1'b0);
    step(120);
    req(3'd2, 1'b1, 1'b1, 1'b0);
    step(120);
    req(3'd2, 1'b0, 1'b1, 1'b0);
    step(6);
    req(3'd2, 1'b1, 1'b1, 1'b0);
    step(120);

    // ok drops while ready, one cycle, several cycles, and a glitch between edges
    ok = 1'b0;
    step(1);
    ok = 1'b1;
    step(300);
    d = 15;
    step(1);
    ok = 1'b0;
    step(8);
    ok = 1'b1;
    d = 5;
    step(300);
    @(posedge clk);
    #3 ok = 1'b0;
    #4 ok = 1'b1;
    step(20);

    // ok drops during the wake count
    req(3'd3, 1'b0, 1'b1, 1'b1);
    ok = 1'b0;
    step(20);
    req(3'd3, 1'b0, 1'b1, 1'b0);
    step(10);
    ok = 1'b1;
    step(150);
    ok = 1'b0;
    step(2);
    ok = 1'b1;
    step(300);

    // one-cycle pd pulse while ready, then inside a break
    req(3'd3, 1'b0, 1'b1, 1'b1);
    step(1);
    req(3'd3, 1'b0, 1'b1, 1'b0);
    step(300);
    req(3'd0, 1'b0, 1'b1, 1'b0);
    step(2);
    req(3'd0, 1'b0, 1'b1, 1'b1);
    step(1);
    req(3'd0, 1'b0, 1'b1, 1'b0);
    step(300);

    // pd with en requested; en moves while pd; ok left high through pd
    req(3'd5, 1'b0, 1'b1, 1'b1);
    step(10);
    req(3'd5, 1'b0, 1'b0, 1'b1);
    step(10);
    req(3'd5, 1'b0, 1'b1, 1'b1);
    step(300);
    req(3'd5, 1'b0, 1'b1, 1'b0);
    step(300);

    // reset in mid-run: while ready, inside a break, and between edges late in a cycle
    do_reset(2);
    step(300);
    ok = 1'b1;
    step(300);
    req(3'd6, 1'b1, 1'b1, 1'b0);
    step(2);
    do_reset(1);
    step(300);
    d = 15;
    step(1);
    rst_n = 1'b0;
    step(3);
    rst_n = 1'b1;
    d = 5;
    step(400);

    // seeded random: calm stretches long enough for ready, and bursts of requests
    counting = 1;
    burst = 0;
    low_left = 0;
    repeat (RANDOM_CYCLES) begin
      d = 1 + rnd(18);
      if (d >= 10) d = d + 1;
      step(1);
      if (rnd(burst ? 60 : 400) == 0) burst = !burst;
      if (rnd(burst ? 12 : 600) == 0) begin
        if (rnd(2) == 0) begin
          case (rnd(4))
            0: req_sel = rnd(8);
            1: req_tm = !req_tm;
            2: req_en = !req_en;
            default: req_pd = !req_pd;
          endcase
        end else begin
          req(rnd(8), rnd(4) == 0, rnd(4) != 0, rnd(5) == 0);
        end
      end
      if (ok === 1'b1 ? rnd(1200) == 0 : rnd(40) == 0) ok = !ok;
      if (low_left > 0) begin
        low_left--;
        if (low_left == 0) rst_n = 1'b1;
      end else if (rnd(4000) == 0) begin
        rst_n = 1'b0;
        low_left = 1 + rnd(4);
      end
    end
    rst_n = 1'b1;
    step(2);
    counting = 0;

    $display("cover: ready %0d cycles, en rises %0d, pd rises %0d, ok drops %0d, moves %0d",
             cov_ready, cov_en_rise, cov_pd_rise, cov_ok_drop, cov_moves);
    if (cov_ready < 2000 || cov_en_rise < 50 || cov_pd_rise < 20 || cov_ok_drop < 3
        || cov_moves < 50)
      fail("random part too thin to judge");
    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
