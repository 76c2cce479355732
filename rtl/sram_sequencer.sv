// sram16x16 access sequencer

module sram_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cs,
  input  logic        we,
  input  logic        sleep,
  input  logic        vdda_ok,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [3:0]  pd_a,
  output logic [3:0]  pd_b,
  output logic        wl_en,
  output logic        pre_n,
  output logic        sa_pre_n,
  output logic        wen,
  output logic        rd_go,
  output logic [15:0] din_q,
  output logic        sleep_q,
  output logic        vdda_sense,
  output logic        ready
);

  logic clk_buf;
  logic cs_in;
  logic we_in;
  logic sleep_in;
  logic [3:0] addr_in;
  logic reset_n;
  logic [1:0] reset_pipe;
  logic [2:0] reset_chain;
  logic reset_d2_n;
  logic access;
  logic active;
  logic write_active;
  logic read_active;
  logic sense_active;
  logic [3:0] pd_a_next;
  logic [3:0] pd_b_next;
  logic asleep;
  logic awake;
  logic [1:0] early_chain;
  logic clk_d;
  logic clk_d2;
  logic latch_open;
  logic we_n;
  logic data_hold;
  logic data_open;
  logic [15:0] din_delayed;
  logic precharge_enable;
  logic wl_gate;
  logic write_gate;
  logic read_gate;
  logic pre_gate;
  logic sense_gate;

  // Clock buffer
  sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(clk), .X(clk_buf));

  // Delay control inputs
  // One delay cell on each control input outlasts the clock buffer's
  // insertion delay, so the SoC may change the inputs at the clk edge. The
  // dlygate4sd3_1 gives the delay of a clkdlybuf4s50_1 for about three
  // quarters of its switching energy.
  sky130_fd_sc_hd__dlygate4sd3_1 cs_input_delay    (.A(cs),    .X(cs_in));
  sky130_fd_sc_hd__dlygate4sd3_1 we_input_delay    (.A(we),    .X(we_in));
  sky130_fd_sc_hd__dlygate4sd3_1 sleep_input_delay (.A(sleep), .X(sleep_in));

  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : address_input_delays
    sky130_fd_sc_hd__dlygate4sd3_1 input_delay (.A(addr[bit_index]), .X(addr_in[bit_index]));
  end

  // Reset synchronizer
  always_ff @(posedge clk_buf or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  sky130_fd_sc_hd__buf_8 reset_buffer (.A(reset_pipe[1]), .X(reset_n));

  // Delay reset for the pd and sense flops
  // The pd lines and sa_pre_n take reset through the three delay gates that
  // lie between clk_buf and clk_d2, so wl_en, wen and se fall first, as they
  // do before clk_d2 in an access.
  sky130_fd_sc_hd__dlygate4sd3_1  reset_delay0 (.A(reset_n),        .X(reset_chain[0]));
  sky130_fd_sc_hd__dlygate4sd3_1  reset_delay1 (.A(reset_chain[0]), .X(reset_chain[1]));
  sky130_fd_sc_hd__clkdlybuf4s25_1 reset_delay2 (.A(reset_chain[1]), .X(reset_chain[2]));
  sky130_fd_sc_hd__buf_4 late_reset_buffer (.A(reset_chain[2]), .X(reset_d2_n));

  // Access request
  assign access = ready & cs_in;

  always_ff @(posedge clk_buf or negedge reset_n)
    if (!reset_n) begin
      active       <= 1'b0;
      write_active <= 1'b0;
      read_active  <= 1'b0;
    end else begin
      active       <= access;
      write_active <= access & we_in;
      read_active  <= access & ~we_in;
    end

  // Register sense-amplifier release
  always_ff @(posedge clk_buf or negedge reset_d2_n)
    if (!reset_d2_n) sense_active <= 1'b0;
    else             sense_active <= access & ~we_in;

  // Predecode address
  always_comb begin
    pd_a_next = pd_a;
    pd_b_next = pd_b;
    if (access) begin
      pd_a_next = 4'b0001 << addr_in[1:0];
      pd_b_next = 4'b0001 << addr_in[3:2];
    end
  end

  // Register predecoded lines
  // These flops drive the decoder inputs directly, so they are sized for the
  // 30 fF line load; bit 0 resets high to keep each group one-hot.
  sky130_fd_sc_hd__dfstp_2 pd_a_flop0 (.CLK(clk_buf), .D(pd_a_next[0]), .SET_B(reset_d2_n), .Q(pd_a[0]));
  sky130_fd_sc_hd__dfstp_2 pd_b_flop0 (.CLK(clk_buf), .D(pd_b_next[0]), .SET_B(reset_d2_n), .Q(pd_b[0]));

  for (genvar bit_index = 1; bit_index < 4; bit_index++) begin : pd_flops
    sky130_fd_sc_hd__dfrtp_2 pd_a_flop (.CLK(clk_buf), .D(pd_a_next[bit_index]),
                                        .RESET_B(reset_d2_n), .Q(pd_a[bit_index]));
    sky130_fd_sc_hd__dfrtp_2 pd_b_flop (.CLK(clk_buf), .D(pd_b_next[bit_index]),
                                        .RESET_B(reset_d2_n), .Q(pd_b[bit_index]));
  end

  // Sleep and wake control
  // Sleep is taken only at an edge that starts no access. The clock may stop
  // only after ready has fallen in response to sleep, at either level. After
  // a wake or a reset, ready rises at the first edge that finds vdda_ok high.
  // vdda_ok is asynchronous and reaches this flop alone, which has a whole
  // clock period to settle before anything samples ready.
  always_ff @(posedge clk_buf or negedge reset_n)
    if (!reset_n) begin
      asleep <= 1'b0;
      ready  <= 1'b0;
    end else if (asleep) begin
      if (!sleep_in) asleep <= 1'b0;
    end else if (sleep_in && !access) begin
      asleep <= 1'b1;
      ready  <= 1'b0;
    end else if (!ready) begin
      ready <= vdda_ok;
    end

  sky130_fd_sc_hd__buf_12 sleep_driver (.A(asleep), .X(sleep_q));
  assign awake = ~asleep;

  // Enable the vdda detector while awake and not ready
  sky130_fd_sc_hd__nor2_1 detector_enable (.A(asleep), .B(ready), .Y(vdda_sense));

  // Delay wordline edge
  // clk_d must rise after the predecode flops and pre_n have settled. It
  // falls with clk_buf, so the access ends at the falling clock edge.
  sky130_fd_sc_hd__dlygate4sd3_1  early_delay0 (.A(clk_buf),        .X(early_chain[0]));
  sky130_fd_sc_hd__clkdlybuf4s25_1 early_delay1 (.A(early_chain[0]), .X(early_chain[1]));
  sky130_fd_sc_hd__and2_1         early_gate   (.A(clk_buf), .B(early_chain[1]), .X(clk_d));

  // Delay precharge edge
  // clk_d2 lets the wordline and se fall before precharge returns. It falls
  // one delay gate after the early chain, whose own fall already lags
  // clk_buf, so the three slow gates between the clock's fall and clk_d2's
  // hold the gap at ff as a separate chain did.
  sky130_fd_sc_hd__dlygate4sd3_1  late_delay   (.A(early_chain[1]), .X(clk_d2));

  // Open the latches
  // latch_open is high only while the clk pin and clk_d2 are both low. It
  // takes the pin ahead of the clock buffer, so the latches close one gate
  // after the rising edge, and they open only once clk_d2 has fallen, after
  // wl_en and wen. The data latches open only ahead of a write, since a read
  // leaves din_q unused, and in reset, so that din_q is known once reset ends.
  // They take the we pin itself, which may arrive as late as the setup time
  // before the edge; a change of we at the edge comes after the pin has
  // closed them.
  sky130_fd_sc_hd__nor2_1 latch_gate (.A(clk), .B(clk_d2), .Y(latch_open));
  sky130_fd_sc_hd__inv_1  write_request_inverter (.A(we), .Y(we_n));
  sky130_fd_sc_hd__a21o_1 data_hold_gate (.A1(reset_n), .A2(we_n), .B1(clk_d2), .X(data_hold));
  sky130_fd_sc_hd__nor2_4 data_latch_gate (.A(clk), .B(data_hold), .Y(data_open));

  // Latch precharge enable
  // A wake reaches pre_n at the next cycle and never cuts a pulse. Reset
  // enters through D and not as a clear, so a reset during a write lets wen
  // fall before the precharge returns.
  sky130_fd_sc_hd__dlxtp_1 precharge_latch (.D(awake & reset_n), .GATE(latch_open), .Q(precharge_enable));

  // Latch write data
  // New data never reaches a cell still being written. Each din bit passes
  // one delay cell first, which outlasts latch_gate at every corner, so the
  // SoC may change din at the clk edge.
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : data_input_delays
    sky130_fd_sc_hd__dlygate4sd3_1 input_delay (.A(din[bit_index]), .X(din_delayed[bit_index]));
  end

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : data_latches
    sky130_fd_sc_hd__dlxtp_1 data_latch (.D(din_delayed[bit_index]), .GATE(data_open), .Q(din_q[bit_index]));
  end

  // Gate access strobes
  sky130_fd_sc_hd__and2_1 wl_and    (.A(clk_d), .B(active),       .X(wl_gate));
  sky130_fd_sc_hd__and2_1 write_and (.A(clk_d), .B(write_active), .X(write_gate));
  sky130_fd_sc_hd__and2_1 read_and  (.A(clk_d), .B(read_active),  .X(read_gate));
  // Asleep forces the precharge on at once, also with the clock stopped high
  sky130_fd_sc_hd__o211a_1 pre_gate_cell  (.A1(clk_buf), .A2(clk_d2), .B1(precharge_enable), .C1(awake),
                                           .X(pre_gate));
  sky130_fd_sc_hd__o21a_1 sense_gate_cell (.A1(clk_d),   .A2(clk_d2), .B1(sense_active),     .X(sense_gate));

  // Drive macro control lines
  sky130_fd_sc_hd__buf_8 wl_driver    (.A(wl_gate),    .X(wl_en));
  sky130_fd_sc_hd__buf_8 write_driver (.A(write_gate), .X(wen));
  sky130_fd_sc_hd__buf_4  read_driver  (.A(read_gate),  .X(rd_go));
  sky130_fd_sc_hd__buf_12 pre_driver   (.A(pre_gate),   .X(pre_n));
  sky130_fd_sc_hd__buf_12 sense_driver (.A(sense_gate), .X(sa_pre_n));

endmodule
