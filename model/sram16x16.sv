// sram16x16 real-number model

`timescale 1ns / 1ps

// Every delay counts from the control edge that starts it. The sequencer's
// kit cell models switch those edges at the clock pin (zero-delay gates), so
// the delays below are clock-pin delays, as the model bench measures them.
// The defaults are typical figures for the tt corner (1.8 V, 27 C) and stand
// until the model bench overrides them with its own block runs.
module sram16x16_array #(
  parameter real T_CLK_WL_NS   = 1.0,    // clock pin to the selected wordline at 90 % of VDD
  parameter real T_WL_SPLIT_NS = T_CLK_WL_NS,  // clock pin to the start of the equivalent full-current discharge
  parameter real T_CLK_RDGO_NS = 1.0,    // clock pin to rd_go
  parameter real T_SE_DELAY_NS = 0.25,   // rd_go to se, se_delay with its load
  parameter real I_READ_UA     = 40.0,   // cell read current from a precharged bitline
  parameter real C_BL_FF       = 40.0,   // bitline capacitance of the extracted column
  parameter real OFFSET_MV     = 1.0,    // sense-amplifier offset, nominal devices
  parameter real GUARD_MV      = 48.0,   // six times the specification's 8 mV offset sigma
  parameter real SPLIT_REF_MV  = 200.0,  // split at which T_RESOLVE_NS holds
  parameter real T_RESOLVE_NS  = 0.3,    // se to latch decision at SPLIT_REF_MV
  parameter real TAU_SA_NS     = 0.05,   // latch regeneration time constant
  parameter real T_DOUT_NS     = 0.3,    // latch decision to dout at half swing
  parameter real T_RECOVER_NS  = 1.8,    // wake to vdda at the detector's trip level, ss for every corner
  parameter real T_DETECT_NS   = 4.26    // vdda_sense rising to vdda_ok, vdda already recovered
) (
  input  logic [3:0]  pd_a, pd_b,
  input  logic        wl_en, pre_n, sa_pre_n, wen, rd_go, sleep_q, vdda_sense,
  input  logic [15:0] din_q,
  output logic [15:0] dout,
  output logic        vdda_ok
);

  logic [15:0] memory [16];
  logic [15:0] rows;
  logic        wl_drive;
  logic        se;
  logic        wordline;
  logic        collision = 1'b0;
  real         enable_ns = 0.0;
  real         split_mv = 0.0;
  real         margin_mv;
  real         resolve_ns;
  logic [15:0] data;

  logic        recovered;
  logic        detector_settled;

  initial dout = 'x;

  // Select rows from the predecode lines
  function automatic logic [15:0] decode(input logic [3:0] a, input logic [3:0] b);
    for (int row = 0; row < 16; row++) decode[row] = a[row % 4] & b[row / 4];
  endfunction

  // Read the selected cells; rows that disagree leave that bit unknown
  function automatic logic [15:0] cells(input logic [15:0] selected);
    logic [15:0] word;
    logic found;
    word = 'x;
    found = 1'b0;
    if ($isunknown(selected)) return 'x;
    for (int row = 0; row < 16; row++)
      if (selected[row]) begin
        if (!found) word = memory[row];
        else
          for (int bit_index = 0; bit_index < 16; bit_index++)
            if (word[bit_index] !== memory[row][bit_index]) word[bit_index] = 1'bx;
        found = 1'b1;
      end
    return word;
  endfunction

  // Delay the wordline enable and rd_go
  // The delays are inertial, so a pulse shorter than the delay (a zero-delay
  // gate's glitch at a clock edge) never reaches the wordline or se, as it
  // would not through the real driver and chain.
  assign #(T_CLK_WL_NS) wl_drive = wl_en;
  assign #(T_CLK_RDGO_NS + T_SE_DELAY_NS) se = rd_go;

  // Recover the array supply and detect it
  // vdda counts as low from the moment sleep_q rises, so an access in the
  // wake before the supply is back is always caught. The detector's bias
  // settles after vdda_sense rises, and vdda_ok falls at once with it.
  assign #(T_RECOVER_NS, 0.0) recovered = (sleep_q === 1'b0);
  assign #(T_DETECT_NS, 0.0) detector_settled = (vdda_sense === 1'b1);
  assign #(0.3) vdda_ok = detector_settled & recovered;

  // Cut the wordline with se
  assign wordline = wl_drive & ~se;

  // Flag a bitline collision
  // A wordline enable that rises before the precharge is released, or an
  // access in sleep or before the array supply has recovered, leaves the
  // bitlines fought over or the cells unsafe to read.
  always @(posedge wl_en) begin
    collision = (pre_n !== 1'b1) || (sleep_q !== 1'b0) || (recovered !== 1'b1);
    enable_ns = $realtime;
  end

  always @(posedge wordline) begin
    rows = decode(pd_a, pd_b);
    if (pre_n !== 1'b1 || sleep_q !== 1'b0 || recovered !== 1'b1) collision = 1'b1;
  end

  always @(negedge pre_n) if (wordline) collision = 1'b1;

  // Write while the wordline and wen are high
  always @(posedge wordline or din_q or wen)
    if (wordline === 1'b1 && wen !== 1'b0)
      for (int row = 0; row < 16; row++)
        if (rows[row] !== 1'b0)
          memory[row] = (collision || wen !== 1'b1 || rows[row] !== 1'b1) ? 'x : din_q;

  // Develop the split and sense it at se
  // The split grows at the read current from T_WL_SPLIT_NS after wl_en,
  // which the model bench sets so that the split at the row path's se is
  // the one the extracted column develops under the simulated wordline.
  // Below the nominal offset plus six sigma of the specification's limit
  // the read is unknown.
  always @(posedge se) begin
    split_mv = 0.0;
    if (wl_en === 1'b1)
      split_mv = 1000.0 * I_READ_UA * ($realtime - enable_ns - T_WL_SPLIT_NS) / C_BL_FF;
    if (split_mv < 0.0) split_mv = 0.0;
    margin_mv = split_mv - (OFFSET_MV < 0.0 ? -OFFSET_MV : OFFSET_MV);
    if (collision || sa_pre_n !== 1'b1 || margin_mv < GUARD_MV) begin
      data = 'x;
      resolve_ns = T_RESOLVE_NS;
    end else begin
      data = cells(decode(pd_a, pd_b));
      resolve_ns = T_RESOLVE_NS + TAU_SA_NS * $ln(SPLIT_REF_MV / margin_mv);
      if (resolve_ns < 0.0) resolve_ns = 0.0;
    end
    dout <= #(resolve_ns + T_DOUT_NS) data;
  end

endmodule


module sram16x16 #(
  parameter real T_CLK_WL_NS   = 1.0,
  parameter real T_WL_SPLIT_NS = T_CLK_WL_NS,
  parameter real T_CLK_RDGO_NS = 1.0,
  parameter real T_SE_DELAY_NS = 0.25,
  parameter real I_READ_UA     = 40.0,
  parameter real C_BL_FF       = 40.0,
  parameter real OFFSET_MV     = 1.0,
  parameter real GUARD_MV      = 48.0,
  parameter real SPLIT_REF_MV  = 200.0,
  parameter real T_RESOLVE_NS  = 0.3,
  parameter real TAU_SA_NS     = 0.05,
  parameter real T_DOUT_NS     = 0.3,
  parameter real T_RECOVER_NS  = 1.8,
  parameter real T_DETECT_NS   = 4.26
) (
  input  logic        clk, rst_n, cs, we, sleep,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [15:0] dout,
  output logic        ready
);

  logic [3:0]  pd_a, pd_b;
  logic        wl_en, pre_n, sa_pre_n, wen, rd_go, sleep_q, vdda_sense, vdda_ok;
  logic [15:0] din_q;

  sram_sequencer sequencer (
    .clk, .rst_n, .cs, .we, .sleep, .vdda_ok, .addr, .din,
    .pd_a, .pd_b, .wl_en, .pre_n, .sa_pre_n, .wen, .rd_go, .din_q, .sleep_q, .vdda_sense, .ready
  );

  sram16x16_array #(
    .T_CLK_WL_NS(T_CLK_WL_NS), .T_WL_SPLIT_NS(T_WL_SPLIT_NS), .T_CLK_RDGO_NS(T_CLK_RDGO_NS),
    .T_SE_DELAY_NS(T_SE_DELAY_NS), .I_READ_UA(I_READ_UA), .C_BL_FF(C_BL_FF),
    .OFFSET_MV(OFFSET_MV), .GUARD_MV(GUARD_MV),
    .SPLIT_REF_MV(SPLIT_REF_MV), .T_RESOLVE_NS(T_RESOLVE_NS), .TAU_SA_NS(TAU_SA_NS),
    .T_DOUT_NS(T_DOUT_NS), .T_RECOVER_NS(T_RECOVER_NS), .T_DETECT_NS(T_DETECT_NS)
  ) array (
    .pd_a, .pd_b, .wl_en, .pre_n, .sa_pre_n, .wen, .rd_go, .sleep_q, .vdda_sense, .din_q, .dout,
    .vdda_ok
  );

endmodule
