`timescale 1ps/1fs

module elvox_bench;

  localparam real REF_PERIOD_PS = 8000.0;

  logic       REF_CK = 1'b0;
  logic       RSTB = 1'b1;
  logic       FB_CK = 1'b0;
  logic       Q4 = 1'b0;
  logic       ROT = 1'b0;
  logic       COMP = 1'b0;
  logic [4:0] ADDR = '0;
  logic [7:0] WDATA = '0;
  logic       WE = 1'b0;

  wire  [7:0] RDATA;
  wire  [3:0] BAND;
  wire  [2:0] ICP;
  wire        HOLD;
  wire  [1:0] HOLD_SEL;
  wire        RING_EN;
  wire        DIV_RSTB;
  wire  [3:0] MSEL;
  wire  [7:0] DAC;
  wire        MON_EN;
  wire        LOCK;
  wire        BAND_FAIL;
  wire        GAIN_FAIL;
  wire        ROT_FAIL;
  wire        LOSS;

  // Q4 phase in Q4 cycles at the reference edge, its advance a cycle, and the cycles it holds for
  real    phase = 0.25;
  real    advance = 0.0;
  integer span = 1;
  logic   edges = 1'b0;
  integer generation = 0;

  // outputs as they stood through the last cycle, read by the bench at the reference edge
  logic [41:0] probe = '0;

  elvox_ctrl dut (
    .REF_CK(REF_CK), .RSTB(RSTB), .FB_CK(FB_CK), .Q4(Q4), .ROT(ROT), .COMP(COMP),
    .ADDR(ADDR), .WDATA(WDATA), .WE(WE), .RDATA(RDATA),
    .BAND(BAND), .ICP(ICP), .HOLD(HOLD), .HOLD_SEL(HOLD_SEL), .RING_EN(RING_EN),
    .DIV_RSTB(DIV_RSTB), .MSEL(MSEL), .DAC(DAC), .MON_EN(MON_EN), .LOCK(LOCK),
    .BAND_FAIL(BAND_FAIL), .GAIN_FAIL(GAIN_FAIL), .ROT_FAIL(ROT_FAIL), .LOSS(LOSS)
  );

  always #(REF_PERIOD_PS / 2.0) REF_CK = ~REF_CK;

  always @(negedge REF_CK)
    probe <= {RDATA, dut.state, LOSS, ROT_FAIL, GAIN_FAIL, BAND_FAIL, LOCK, MON_EN, DAC, MSEL,
              DIV_RSTB, RING_EN, HOLD_SEL, HOLD, ICP, BAND};

  // Q4 toggles at every half cycle of its phase and FB_CK at every whole one. A newer command
  // stops an older one, so a span that the bench cuts short places no edges past the cut.
  task automatic place(input real start, input real step, input integer cycles, input integer id);
    real level, time_ps, elapsed, last;
    elapsed = 0.0;
    last = cycles * REF_PERIOD_PS - 0.01;
    level = $ceil(start * 2.0) / 2.0;
    while (level < start + step * cycles) begin
      time_ps = (level - start) / step * REF_PERIOD_PS;
      if (time_ps > last)
        time_ps = last;
      if (time_ps > elapsed)
        #(time_ps - elapsed);
      elapsed = time_ps;
      if (id != generation)
        return;
      Q4 = level - $floor(level) < 0.25;
      FB_CK = level / 2.0 - $floor(level / 2.0) < 0.5;
      level = level + 0.5;
    end
  endtask

  always @(edges) begin
    generation = generation + 1;
    if (advance <= 0.0) begin
      Q4 = 1'b0;
      FB_CK = 1'b0;
    end else
      fork
        place(phase, advance, span, generation);
      join_none
  end

endmodule
