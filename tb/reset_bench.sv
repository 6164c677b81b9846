`timescale 1ps/1fs

module reset_bench;

  logic       REF_CK = 1'b0;
  logic       RSTB = 1'b1;
  logic       FB_CK = 1'b0;
  logic       Q4 = 1'b0;
  logic       ROT = 1'bx;
  logic       COMP = 1'bx;
  logic [4:0] ADDR = '0;
  logic [7:0] WDATA = '0;
  logic       WE = 1'b0;

  wire  [7:0] RDATA, DAC;
  wire  [3:0] BAND, MSEL;
  wire  [2:0] ICP;
  wire  [1:0] HOLD_SEL;
  wire        HOLD, RING_EN, DIV_RSTB, MON_EN, LOCK, BAND_FAIL, GAIN_FAIL, ROT_FAIL, LOSS;
  wire [37:0] outputs = {RDATA, BAND, ICP, HOLD, HOLD_SEL, RING_EN, DIV_RSTB, MSEL, DAC, MON_EN, LOCK,
                         BAND_FAIL, GAIN_FAIL, ROT_FAIL, LOSS};

  integer unknown = 0;

  elvox_ctrl dut (
    .REF_CK(REF_CK), .RSTB(RSTB), .FB_CK(FB_CK), .Q4(Q4), .ROT(ROT), .COMP(COMP),
    .ADDR(ADDR), .WDATA(WDATA), .WE(WE), .RDATA(RDATA),
    .BAND(BAND), .ICP(ICP), .HOLD(HOLD), .HOLD_SEL(HOLD_SEL), .RING_EN(RING_EN),
    .DIV_RSTB(DIV_RSTB), .MSEL(MSEL), .DAC(DAC), .MON_EN(MON_EN), .LOCK(LOCK),
    .BAND_FAIL(BAND_FAIL), .GAIN_FAIL(GAIN_FAIL), .ROT_FAIL(ROT_FAIL), .LOSS(LOSS)
  );

  task automatic count_unknown;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown = unknown + 1;
  endtask

  task automatic clock(input int cycles);
    repeat (cycles) begin
      #4000 REF_CK = 1'b1;
      #4000 REF_CK = 1'b0;
    end
  endtask

  // ROT and COMP stay unknown, as they are before the ring and the monitor run
  initial begin
    #1000 RSTB = 1'b0;
    #1000 count_unknown();
    clock(4);
    count_unknown();
    RSTB = 1'b1;
    clock(8);
    count_unknown();
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
