// Sequencer and array model testbench

`timescale 1ns / 1ps

module seq_tb;

  localparam int SYNC_EDGES = 2;
  localparam int SLEEP_HOLD_EDGES = 8;
  localparam real APERTURE_NS = 0.5;
  localparam real T_RECOVER_SS_NS = 1.8;
  localparam real T_DETECT_SS_NS = 12.1;
  localparam real LOW_SAMPLE_NS = 0.2;
  localparam int SEED = 32'h5eed_0016;
  localparam int MAX_PRINTED = 200;

  // Stimulus
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cs = 1'b0;
  logic we = 1'b0;
  logic sleep = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [15:0] din = 16'd0;

  wire [3:0] pd_a;
  wire [3:0] pd_b;
  wire wl_en;
  wire pre_n;
  wire sa_pre_n;
  wire wen;
  wire rd_go;
  wire [15:0] din_q;
  wire sleep_q;
  wire vdda_sense;
  wire vdda_ok;
  wire ready;
  wire [15:0] dout;

  sram_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .sleep(sleep), .vdda_ok(vdda_ok), .addr(addr),
    .din(din), .pd_a(pd_a), .pd_b(pd_b), .wl_en(wl_en), .pre_n(pre_n), .sa_pre_n(sa_pre_n),
    .wen(wen), .rd_go(rd_go), .din_q(din_q), .sleep_q(sleep_q), .vdda_sense(vdda_sense),
    .ready(ready)
  );

  // The timed netlist already delays wl_en and rd_go from the clock pin, so
  // the array counts only its own delays from them: wl_en to the wordline at
  // 90 % and rd_go to se, as macro_read and the model bench measure them at tt
  // on the extracted column (0.27 ns and 0.47 ns). The wake takes the
  // slowest corner's figures, vdda back at the trip level 1.8 ns after the
  // wake edge on macro_retention and the detector's 12.1 ns on wake_detector,
  // both at ss, so that at the fast clocks ready waits edges for vdda_ok.
  sram16x16_array #(
    .T_CLK_WL_NS(0.27), .T_CLK_RDGO_NS(0.0), .T_SE_DELAY_NS(0.47),
    .T_RECOVER_NS(T_RECOVER_SS_NS), .T_DETECT_NS(T_DETECT_SS_NS)
  ) array (
    .pd_a(pd_a), .pd_b(pd_b), .wl_en(wl_en), .pre_n(pre_n), .sa_pre_n(sa_pre_n), .wen(wen),
    .rd_go(rd_go), .sleep_q(sleep_q), .vdda_sense(vdda_sense), .din_q(din_q), .dout(dout),
    .vdda_ok(vdda_ok)
  );

  // Sense enable and the selected wordline inside the array model
  // The sense amplifier fires on se, which follows rd_go through se_delay,
  // so the sense-amplifier precharge is judged against se.
  wire se = array.se;
  wire wordline = array.wordline;

  // Run settings
  real period = 20.0;
  reg [1023:0] sdf_file;
  logic timed = 1'b0;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  logic checking = 1'b0;
  string case_name = "start";

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_PRINTED)
      $display("FAIL  %0.3f ns  [%0s]  %0s", $realtime, case_name, message);
  endtask

  task automatic expect_bit(input logic actual, input logic expected, input string what);
    checks++;
    if (actual !== expected)
      fail($sformatf("%0s is %b, expected %b", what, actual, expected));
  endtask

  task automatic start_case(input string name);
    case_name = name;
    $display("case %0s, period %0.0f ns", name, period);
  endtask

  // Reference state, updated at every rising edge from the pins
  logic m_active = 1'b0;
  logic m_write = 1'b0;
  logic m_read = 1'b0;
  logic [3:0] m_pd_a = 4'b0001;
  logic [3:0] m_pd_b = 4'b0001;
  logic [15:0] m_din_q = 16'd0;
  logic [1:0] m_reset_pipe = 2'b00;
  logic m_din_q_held = 1'b0;
  logic [15:0] memory [0:15];
  logic [15:0] expected_dout = 16'hxxxx;
  logic dout_known = 1'b0;
  logic was_asleep = 1'b0;
  int reads = 0;
  int writes = 0;
  real clk_rise = 0.0;

  always @(posedge clk) begin
    clk_rise = $realtime;
    if (rst_n) begin
      m_active = ready & cs;
      m_write = ready & cs & we;
      m_read = ready & cs & ~we;
      if (ready & cs) begin
        m_pd_a = 4'b0001 << addr[1:0];
        m_pd_b = 4'b0001 << addr[3:2];
      end
      if (m_write) begin
        memory[addr] = din;
        writes++;
      end
      if (m_read) begin
        expected_dout = memory[addr];
        dout_known = 1'b1;
        reads++;
      end
    end
    // The data latches close on din at a write edge, and at every edge while
    // the synchronized reset is low
    m_din_q_held = we || !m_reset_pipe[1];
    if (m_din_q_held) m_din_q = din;
    m_reset_pipe = rst_n ? {m_reset_pipe[0], 1'b1} : 2'b00;
  end

  always @(negedge rst_n) begin
    m_reset_pipe = 2'b00;
    m_active = 1'b0;
    m_write = 1'b0;
    m_read = 1'b0;
    m_pd_a = 4'b0001;
    m_pd_b = 4'b0001;
  end

  // Watch for unknown sequencer outputs
  wire [30:0] outputs = {pd_a, pd_b, wl_en, pre_n, sa_pre_n, wen, rd_go, din_q, sleep_q, ready};

  always @(outputs)
    if (checking && ^outputs === 1'bx) begin
      unknown_outputs++;
      fail($sformatf("unknown sequencer output in %b", outputs));
    end

  // Check read data
  // dout is judged from the first read on, because the array's output
  // latch has no reset. It must hold the last read through writes, idle
  // cycles, sleep and reset.
  task automatic check_dout;
    if (checking && dout_known) begin
      checks++;
      if (^dout === 1'bx) begin
        unknown_outputs++;
        fail($sformatf("dout is %h, expected %h", dout, expected_dout));
      end else if (dout !== expected_dout)
        fail($sformatf("dout is %h, expected %h", dout, expected_dout));
    end
  endtask

  // Watch overlaps
  // A violation is an interval of nonzero length.
  localparam int OVERLAPS = 4;
  wire [OVERLAPS-1:0] overlap = {se & ~sa_pre_n, rd_go & ~pre_n, wen & ~pre_n, wl_en & ~pre_n};
  logic [OVERLAPS-1:0] overlap_last = '0;
  real bad_since [OVERLAPS];
  string overlap_name [OVERLAPS] = '{"wl_en high, pre_n low", "wen high, pre_n low",
                                     "rd_go high, pre_n low", "se high, sa_pre_n low"};

  always @(overlap) begin
    for (int index = 0; index < OVERLAPS; index++) begin
      if (overlap[index] === 1'b1 && overlap_last[index] !== 1'b1)
        bad_since[index] = $realtime;
      if (overlap[index] !== 1'b1 && overlap_last[index] === 1'b1 && checking
          && $realtime > bad_since[index])
        fail($sformatf("%0s for %0.3f ns", overlap_name[index], $realtime - bad_since[index]));
    end
    overlap_last = overlap;
  end

  // Record control edges and margins
  real pd_change = 0.0;
  real pre_rise = 0.0;
  real sa_rise = 0.0;
  real wordline_fall = 0.0;
  real se_fall = 0.0;
  real min_pd_margin = 1.0e9;
  real min_pre_margin = 1.0e9;
  real min_se_margin = 1.0e9;
  real min_pre_return = 1.0e9;
  real min_sa_return = 1.0e9;
  real max_rd_lead = 0.0;

  always @(pd_a or pd_b) pd_change = $realtime;
  always @(posedge pre_n) pre_rise = $realtime;
  always @(posedge sa_pre_n) sa_rise = $realtime;
  always @(negedge wordline) wordline_fall = $realtime;
  always @(negedge se) se_fall = $realtime;

  // Check the wordline against the predecoded lines and the precharge
  always @(posedge wl_en) begin
    if (checking) begin
      check_one_hot("at the wl_en rise");
      checks++;
      if (pre_n !== 1'b1) fail("wl_en rose with pre_n low");
      if ($realtime - pd_change < min_pd_margin) min_pd_margin = $realtime - pd_change;
      if ($realtime - pre_rise < min_pre_margin) min_pre_margin = $realtime - pre_rise;
    end
  end

  real pd_moved_under_wl = -1.0;

  always @(pd_a or pd_b)
    if (checking && wl_en === 1'b1) begin
      fail($sformatf("pd lines change to %b %b while wl_en is high", pd_a, pd_b));
      pd_moved_under_wl = $realtime;
    end

  always @(negedge wl_en)
    if (pd_moved_under_wl >= 0.0) begin
      $display("  wl_en fell %0.3f ns after the pd lines changed, wen %b", $realtime - pd_moved_under_wl, wen);
      pd_moved_under_wl = -1.0;
    end

  task automatic check_one_hot(input string when);
    checks++;
    if (!$onehot(pd_a) || !$onehot(pd_b) || ^{pd_a, pd_b} === 1'bx)
      fail($sformatf("pd lines %b %b are not one-hot %0s", pd_a, pd_b, when));
  endtask

  // Check that precharge returns only after the strobes have fallen
  always @(negedge pre_n)
    if (checking) begin
      checks++;
      if (wl_en !== 1'b0 || rd_go !== 1'b0 || wen !== 1'b0 || wordline !== 1'b0)
        fail($sformatf("pre_n fell with wl_en %b rd_go %b wen %b wordline %b", wl_en, rd_go, wen,
                       wordline));
      else if (!was_asleep && sleep_q !== 1'b1 && $realtime - wordline_fall < min_pre_return)
        min_pre_return = $realtime - wordline_fall;
    end

  always @(negedge sa_pre_n)
    if (checking) begin
      checks++;
      if (wl_en !== 1'b0 || rd_go !== 1'b0 || se !== 1'b0)
        fail($sformatf("sa_pre_n fell with wl_en %b rd_go %b se %b", wl_en, rd_go, se));
      else if ($realtime - se_fall < min_sa_return)
        min_sa_return = $realtime - se_fall;
    end

  // Check sense enable against the sense-amplifier precharge
  always @(posedge se)
    if (checking) begin
      checks++;
      if (sa_pre_n !== 1'b1) fail("se rose with sa_pre_n low");
      if ($realtime - sa_rise < min_se_margin) min_se_margin = $realtime - sa_rise;
    end

  // Measure how long rd_go leads the sense-amplifier release
  real rd_lead_since = 0.0;
  wire rd_lead = rd_go & ~sa_pre_n;

  always @(rd_lead)
    if (rd_lead === 1'b1)
      rd_lead_since = $realtime;
    else if (checking && rd_lead_since > 0.0 && $realtime - rd_lead_since > max_rd_lead)
      max_rd_lead = $realtime - rd_lead_since;

  // Watch write data against the write strobe
  always @(din_q)
    if (checking && wen === 1'b1)
      fail($sformatf("din_q changes to %h while wen is high", din_q));

  // Count strobe pulses in each cycle
  int wl_pulses = 0;
  int wen_pulses = 0;
  int rd_pulses = 0;
  int sa_pulses = 0;
  int pre_pulses = 0;

  always @(posedge clk) begin
    wl_pulses = 0;
    wen_pulses = 0;
    rd_pulses = 0;
    sa_pulses = 0;
    pre_pulses = 0;
  end

  task automatic check_rise(input logic allowed, input int pulses, input string name);
    if (checking && !allowed) fail($sformatf("%0s pulses in a cycle without that access", name));
    if (checking && pulses > 1) fail($sformatf("%0s pulses twice in one cycle", name));
  endtask

  always @(posedge wl_en) begin
    wl_pulses++;
    check_rise(m_active, wl_pulses, "wl_en");
  end
  always @(posedge wen) begin
    wen_pulses++;
    check_rise(m_write, wen_pulses, "wen");
  end
  always @(posedge rd_go) begin
    rd_pulses++;
    check_rise(m_read, rd_pulses, "rd_go");
  end
  always @(posedge sa_pre_n) begin
    sa_pulses++;
    check_rise(m_read, sa_pulses, "sa_pre_n");
  end
  always @(posedge pre_n) begin
    pre_pulses++;
    check_rise(!was_asleep, pre_pulses, "pre_n");
  end

  // Watch the header drive
  always @(sleep_q)
    if (checking && rst_n === 1'b1 && $realtime - clk_rise > 3.0)
      fail("sleep_q changes away from a clock edge");

  // Check the wake
  // ready must rise at the first edge that finds vdda_ok high and, after a
  // reset, the synchronizer released. An edge within APERTURE_NS of the rise
  // of vdda_ok, or within 1 ns of the release of rst_n, may miss it.
  int edge_index = 0;
  real edge_times [$];
  int ok_index = -1;
  real ok_time = 0.0;
  int release_index = -1;
  real release_time = 0.0;
  logic reset_since_ready = 1'b0;
  int max_ok_edges = 0;
  int max_release_edges = 0;

  always @(posedge clk) begin
    edge_index++;
    edge_times.push_back($realtime);
  end

  always @(posedge vdda_ok) begin
    ok_index = edge_index;
    ok_time = $realtime;
  end

  always @(negedge rst_n) reset_since_ready = 1'b1;

  always @(posedge rst_n) begin
    release_index = edge_index;
    release_time = $realtime;
  end

  function automatic real edge_time(input int index);
    return (index >= 1 && index <= edge_times.size()) ? edge_times[index - 1] : 1.0e12;
  endfunction

  always @(posedge ready) begin
    int low;
    int high;
    logic after_release;
    if (checking) begin
      checks++;
      if (vdda_ok !== 1'b1 || ok_index < 0) begin
        fail("ready rose without a new rise of vdda_ok");
      end else begin
        low = ok_index + 1;
        high = edge_time(ok_index + 1) - ok_time < APERTURE_NS ? low + 1 : low;
        after_release = reset_since_ready && release_index + SYNC_EDGES + 1 > low;
        if (after_release) begin
          low = release_index + SYNC_EDGES + 1;
          high = low;
          if (release_time - edge_time(release_index) < 1.0) low--;
          if (edge_time(release_index + 1) - release_time < 1.0) high++;
        end
        if (edge_index < low || edge_index > high)
          fail($sformatf("ready rose at edge %0d, %0d edges after vdda_ok, expected edge %0d to %0d",
                         edge_index, edge_index - ok_index, low, high));
        if (after_release) begin
          if (edge_index - release_index > max_release_edges)
            max_release_edges = edge_index - release_index;
        end else if (edge_index - ok_index > max_ok_edges) begin
          max_ok_edges = edge_index - ok_index;
        end
        $display("  ready at edge %0d after vdda_ok, %0.1f ns after it", edge_index - ok_index,
                 $realtime - ok_time);
      end
    end
    ok_index = -1;
    reset_since_ready = 1'b0;
  end

  // Check that no access starts before the array supply has recovered
  always @(posedge wl_en)
    if (checking) begin
      checks++;
      if (array.recovered !== 1'b1) fail("wl_en rose before the array supply recovered");
    end

  // Sample a cycle in both phases
  logic high_wen = 1'b0;

  task automatic sample_high;
    high_wen = wen;
    expect_bit(wl_en, m_active, "wl_en in the high phase");
    expect_bit(wen, m_write, "wen in the high phase");
    expect_bit(rd_go, m_read, "rd_go in the high phase");
    expect_bit(sa_pre_n, m_read, "sa_pre_n in the high phase");
    if (m_active) expect_bit(pre_n, 1'b1, "pre_n in an access");
    if (was_asleep) expect_bit(pre_n, 1'b0, "pre_n asleep");
    sample_common;
  endtask

  task automatic sample_low;
    expect_bit(wl_en, 1'b0, "wl_en in the low phase");
    expect_bit(wen, 1'b0, "wen in the low phase");
    expect_bit(rd_go, 1'b0, "rd_go in the low phase");
    expect_bit(sa_pre_n, 1'b0, "sa_pre_n in the low phase");
    expect_bit(pre_n, 1'b0, "pre_n in the low phase");
    sample_common;
    check_dout;
    was_asleep = sleep_q;
  endtask

  task automatic sample_common;
    check_one_hot("in a cycle");
    checks++;
    if (pd_a !== m_pd_a || pd_b !== m_pd_b)
      fail($sformatf("pd lines %b %b, expected %b %b", pd_a, pd_b, m_pd_a, m_pd_b));
    // The data latches follow din while the clock is low ahead of a write or
    // in reset, and hold it through the high phase that follows. Ahead of a
    // read din_q is left unused.
    if (clk === 1'b0 && (we === 1'b1 || !m_reset_pipe[1])) begin
      checks++;
      if (din_q !== din) fail($sformatf("din_q %h ahead of a write, expected %h", din_q, din));
    end else if (clk === 1'b1 && m_din_q_held) begin
      checks++;
      if (din_q !== m_din_q) fail($sformatf("din_q %h, expected %h", din_q, m_din_q));
    end
    if (ready === 1'b1) expect_bit(sleep_q, 1'b0, "sleep_q while ready");
    expect_bit(vdda_sense, !sleep_q && !ready, "vdda_sense");
  endtask

  // Run one clock cycle
  // Inputs change a quarter period before the rising edge, and the low
  // phase of the previous cycle is sampled just before that edge.
  task automatic cycle(input logic c, input logic w, input logic s, input logic [3:0] a,
                       input logic [15:0] d);
    cs = c;
    we = w;
    sleep = s;
    addr = a;
    din = d;
    #(period / 4 - LOW_SAMPLE_NS) sample_low;
    #(LOW_SAMPLE_NS) clk = 1'b1;

    // Move din just after the rising edge, as a SoC's flops launch it
    #0.05 din = ~d;
    #(period / 4 - 0.05) sample_high;
    #(period / 4) clk = 1'b0;
    #(period / 4);
  endtask

  task automatic idle(input int count);
    repeat (count) cycle(1'b0, 1'b0, sleep, 4'd0, 16'd0);
  endtask

  task automatic write_word(input logic [3:0] a, input logic [15:0] d);
    cycle(1'b1, 1'b1, 1'b0, a, d);
  endtask

  task automatic read_word(input logic [3:0] a);
    cycle(1'b1, 1'b0, 1'b0, a, 16'hc3c3);
  endtask

  // Clock one edge with the inputs as they stand, and stop a quarter period after the fall
  task automatic clock_edge(input real stop_high_ns);
    #(period / 4 - LOW_SAMPLE_NS) sample_low;
    #(LOW_SAMPLE_NS) clk = 1'b1;
    #(period / 4) sample_high;
    if (stop_high_ns > 0.0) hold_stopped(stop_high_ns);
    #(period / 4) clk = 1'b0;
    #(period / 4);
  endtask

  // Count edges until ready rises, with a write held to show that nothing is served
  task automatic wait_ready(output int edges, input int limit);
    edges = 0;
    while (ready !== 1'b1 && edges < limit) begin
      cycle(1'b1, 1'b1, 1'b0, 4'd15, 16'hdead);
      edges++;
    end
  endtask

  task automatic expect_ready(input int edges, input string what);
    checks++;
    if (ready !== 1'b1)
      fail($sformatf("ready still low %0d edges after %0s", edges, what));
    else
      $display("  ready at edge %0d after %0s", edges, what);
  endtask

  // Generate fixed-seed random accesses
  int seed = SEED;

  task automatic random_accesses(input int count);
    logic [31:0] draw;
    repeat (count) begin
      draw = $random(seed);
      // Three draws in four are accesses, half of them writes
      cycle(draw[1:0] != 2'b00, draw[2], 1'b0, draw[7:4], draw[31:16]);
    end
  endtask

  // Read back every word
  task automatic read_all;
    for (int index = 0; index < 16; index++) read_word(index);
  endtask

  // Assert reset, then release it at an offset from a rising edge
  // access selects the request at the edge before reset: 0 none, 1 write, 2 read.
  task automatic reset_at(input real assert_phase, input real offset, input logic hold_sleep,
                          input int access);
    int edges;
    $display("  reset asserted %0.2f of the period after an edge, released %0.3f ns from an edge",
             assert_phase, offset);
    cs = access != 0;
    we = access == 1;
    addr = 4'd5;
    din = access == 1 ? 16'h5a5a : 16'h0000;
    #(period / 4 - LOW_SAMPLE_NS) sample_low;
    #(LOW_SAMPLE_NS) clk = 1'b1;
    if (assert_phase < 0.5) begin
      #(period * assert_phase) rst_n = 1'b0;
      #(period / 2 - period * assert_phase) clk = 1'b0;
      #(period / 4);
    end else begin
      #(period / 2) clk = 1'b0;
      #(period * (assert_phase - 0.5)) rst_n = 1'b0;
      #(period * (0.75 - assert_phase));
    end
    expect_bit(ready, 1'b0, "ready in reset");
    expect_bit(sleep_q, 1'b0, "sleep_q in reset");
    if (!hold_sleep) sleep = 1'b0;
    idle(2);

    // Release near the next rising edge
    cs = 1'b1;
    we = 1'b1;
    addr = 4'd15;
    din = 16'hdead;
    if (offset < 0.0) begin
      #(period / 4 + offset) rst_n = 1'b1;
      #(-offset) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end else begin
      #(period / 4) clk = 1'b1;
      #(offset) rst_n = 1'b1;
      #(period / 2 - offset) clk = 1'b0;
    end
    #(period / 4);

    // Count edges after release
    // The edge next to the release counts only if it follows the release.
    if (hold_sleep) begin
      idle(SLEEP_HOLD_EDGES);
      expect_bit(sleep_q, 1'b1, "sleep_q with sleep held through reset");
      expect_bit(ready, 1'b0, "ready with sleep held through reset");
    end else begin
      wait_ready(edges, 20);
      if (offset < 0.0) edges++;
      expect_ready(edges, "reset release");
    end
  endtask

  // Enter sleep with a write at the same edge
  // stop 1 holds the clock low after the sleep edge, stop 2 holds it high
  // in the very cycle in which ready fell.
  task automatic sleep_with_write(input int stop, input real duration);
    expect_bit(ready, 1'b1, "ready before sleep");
    cycle(1'b1, 1'b1, 1'b1, 4'd9, 16'h1234);
    expect_bit(high_wen, 1'b1, "wen at the sleep edge");
    expect_bit(ready, 1'b1, "ready after the deferred sleep edge");
    expect_bit(sleep_q, 1'b0, "sleep_q after the deferred sleep edge");

    cs = 1'b0;
    we = 1'b0;
    clock_edge(stop == 2 ? duration : 0.0);
    expect_bit(ready, 1'b0, "ready after sleep is taken");
    expect_bit(sleep_q, 1'b1, "sleep_q after sleep is taken");
    if (stop == 1) hold_stopped(duration);
  endtask

  // Hold the clock and check that the macro stays asleep
  task automatic hold_stopped(input real duration);
    repeat (4) begin
      #(duration / 4);
      expect_bit(sleep_q, 1'b1, "sleep_q with the clock stopped");
      expect_bit(pre_n, 1'b0, "pre_n with the clock stopped");
      expect_bit(wl_en | wen | rd_go | sa_pre_n, 1'b0, "strobes with the clock stopped");
      expect_bit(ready, 1'b0, "ready with the clock stopped");
      check_dout;
    end
  endtask

  // Wake by sampling sleep low, then read back every word
  task automatic wake;
    int edges;
    cycle(1'b1, 1'b1, 1'b0, 4'd3, 16'hbeef);
    expect_bit(sleep_q, 1'b0, "sleep_q after the wake edge");
    expect_bit(ready, 1'b0, "ready after the wake edge");
    wait_ready(edges, 20);
    expect_ready(edges, "the wake edge");
    read_all;
  endtask

  // Write every word with one pattern
  task automatic write_all(input logic [15:0] pattern, input logic alternate);
    for (int index = 0; index < 16; index++)
      write_word(index, alternate && index[0] ? ~pattern : pattern);
  endtask

  // Run the directed accesses
  task automatic directed_accesses;
    start_case("directed");
    write_all(16'h0000, 1'b0);
    read_all;
    write_all(16'hffff, 1'b0);
    read_all;
    write_all(16'h5555, 1'b1);
    read_all;
    write_all(16'haaaa, 1'b1);
    read_all;

    // Walk a one through every bit, each word its own position
    for (int index = 0; index < 16; index++) write_word(index, 16'h0001 << index);
    read_all;

    // Sweep both directions with reads between writes
    for (int index = 0; index < 16; index++) begin
      write_word(index, 16'h0101 * index);
      read_word(15 - index);
    end
    read_all;

    // Read back at once, read a word twice and write between two reads
    for (int index = 0; index < 16; index++) begin
      write_word(index, ~(16'h1111 * index));
      read_word(index);
      read_word(index);
      write_word(index ^ 4'hf, 16'h3c3c ^ index);
      read_word(index);
    end

    // Hold dout through idle cycles and writes
    read_word(4'd7);
    idle(3);
    write_word(4'd7, 16'h0ff0);
    write_word(4'd8, 16'hf00f);
    idle(2);
    read_word(4'd7);
  endtask

  real offsets_20 [12] = '{-5.0, -1.0, -0.3, -0.1, -0.02, 0.0, 0.02, 0.1, 0.3, 1.0, 5.0, 9.0};
  real offsets_10 [8] = '{-2.0, -0.3, -0.02, 0.0, 0.02, 0.3, 2.0, 4.5};
  int edges;

  initial begin
    if ($value$plusargs("sdf=%s", sdf_file)) begin
      timed = 1'b1;
      $sdf_annotate(sdf_file, sequencer);
    end
    $display("seq_sim bench, %0s, seed %h", timed ? "timed" : "untimed", SEED);

    // Reset with the clock stopped
    start_case("power-up reset");
    #5 rst_n = 1'b0;
    #5 checking = 1'b1;
    checks++;
    if (^outputs === 1'bx) begin
      unknown_outputs++;
      fail($sformatf("unknown sequencer output in reset: %b", outputs));
    end
    expect_bit(ready, 1'b0, "ready in reset");
    idle(3);
    #3 rst_n = 1'b1;
    wait_ready(edges, 20);
    expect_ready(edges, "the first reset");

    // Accesses at both clock periods
    for (int pass = 0; pass < 2; pass++) begin
      period = pass ? 10.0 : 20.0;
      directed_accesses;
      start_case("random");
      random_accesses(400);
      read_all;
    end

    // Slow clock
    period = 400.0;
    start_case("slow clock");
    write_word(4'd6, 16'h5555);
    write_word(4'd7, 16'haaaa);
    read_word(4'd6);
    write_word(4'd8, 16'h0f0f);
    idle(1);
    read_word(4'd8);

    // Wake and reset wake at a 1 us clock, where the supply recovers well
    // within the first period
    period = 1000.0;
    start_case("wake at a slow clock");
    sleep_with_write(1, 5000.0);
    wake;
    start_case("reset during sleep at a slow clock");
    sleep_with_write(0, 0.0);
    idle(1);
    reset_at(0.6, -100.0, 1'b0, 0);
    read_word(4'd8);

    // Reset release at offsets from the edge
    for (int pass = 0; pass < 2; pass++) begin
      period = pass ? 10.0 : 20.0;
      start_case("reset release");
      for (int index = 0; index < (pass ? 8 : 12); index++) begin
        idle(1);
        reset_at((index % 2) ? 0.35 : 0.6, pass ? offsets_10[index] : offsets_20[index], 1'b0, 0);
        write_word(index, 16'h1111 * index);
        read_word(index);
        random_accesses(10);
      end
      read_all;
    end

    // Reset during an access
    for (int pass = 0; pass < 2; pass++) begin
      period = pass ? 10.0 : 20.0;
      start_case("reset during a write");
      idle(1);
      reset_at(0.35, 1.0, 1'b0, 1);
      read_word(4'd5);
      start_case("reset during a read");
      idle(1);
      reset_at(0.35, 1.0, 1'b0, 2);
      read_word(4'd4);
      read_word(4'd5);
    end

    // Sleep and wake at both clock periods
    for (int pass = 0; pass < 2; pass++) begin
      period = pass ? 10.0 : 20.0;
      start_case("sleep and a write at the same edge");
      sleep_with_write(0, 0.0);
      idle(2);
      wake;
      random_accesses(20);

      start_case("clock stopped low after ready fell");
      sleep_with_write(1, 2000.0);
      wake;
      random_accesses(20);

      start_case("clock stopped high after ready fell");
      sleep_with_write(2, 2000.0);
      wake;
      random_accesses(20);

      start_case("sleep held off by accesses");
      for (int index = 0; index < 4; index++) begin
        cycle(1'b1, index[0], 1'b1, index, 16'h7777);
        expect_bit(sleep_q, 1'b0, "sleep_q while accesses continue");
        expect_bit(ready, 1'b1, "ready while accesses continue");
      end
      cycle(1'b0, 1'b0, 1'b1, 4'd0, 16'd0);
      expect_bit(sleep_q, 1'b1, "sleep_q after the accesses end");
      idle(2);
      wake;

      start_case("sleep requested during the wake");
      sleep_with_write(0, 0.0);
      cycle(1'b0, 1'b0, 1'b0, 4'd0, 16'd0);
      expect_bit(sleep_q, 1'b0, "sleep_q after wake");
      cycle(1'b1, 1'b0, 1'b1, 4'd0, 16'd0);
      expect_bit(sleep_q, 1'b1, "sleep_q when sleep returns during the wake");
      expect_bit(ready, 1'b0, "ready when sleep returns during the wake");
      idle(2);
      wake;

      start_case("reset during sleep, clock stopped");
      sleep_with_write(1, 200.0);
      rst_n = 1'b0;
      #5 expect_bit(sleep_q, 1'b0, "sleep_q at once on reset in sleep");
      expect_bit(ready, 1'b0, "ready on reset in sleep");
      sleep = 1'b0;
      #500 rst_n = 1'b1;
      #(period / 2);
      expect_bit(ready, 1'b0, "ready after reset release in sleep");
      wait_ready(edges, 20);
      expect_ready(edges, "reset in sleep");
      read_all;

      start_case("reset during sleep, clock running");
      sleep_with_write(0, 0.0);
      idle(2);
      reset_at(0.6, -2.0, 1'b0, 0);
      read_all;

      start_case("sleep held through reset");
      sleep_with_write(0, 0.0);
      reset_at(0.35, 2.0, 1'b1, 0);
      wake;
    end

    // Report
    idle(1);
    checking = 1'b0;
    $display("reads = %0d writes = %0d checks = %0d", reads, writes, checks);
    $display("margin pd_to_wl_ns = %0.3f", min_pd_margin);
    $display("margin pre_to_wl_ns = %0.3f", min_pre_margin);
    $display("margin sa_pre_to_se_ns = %0.3f", min_se_margin);
    $display("margin wordline_fall_to_pre_ns = %0.3f", min_pre_return);
    $display("margin se_fall_to_sa_pre_ns = %0.3f", min_sa_return);
    $display("margin rd_go_lead_ns = %0.3f", max_rd_lead);
    $display("margin ready_edge_after_vdda_ok = %0d", max_ok_edges);
    $display("margin ready_edge_after_release = %0d", max_release_edges);
    $display("summary failures = %0d unknown_outputs = %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
