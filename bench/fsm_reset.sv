`timescale 1ns / 1ps

module fsm_reset;

  localparam int RUN_CLOCKS = 400;

  logic CLK = 1'b0;
  logic PGOOD = 1'bx;
  logic CMP = 1'bx;
  wire [1:0] TAP;
  wire LOCK;
  wire [2:0] BYP;
  wire RST, SMPA, SMPB, MARGIN, CMPCLK;

  cal_fsm dut (
      .CLK(CLK),
      .PGOOD(PGOOD),
      .CMP(CMP),
      .TAP(TAP),
      .LOCK(LOCK),
      .BYP(BYP),
      .RST(RST),
      .SMPA(SMPA),
      .SMPB(SMPB),
      .MARGIN(MARGIN),
      .CMPCLK(CMPCLK)
  );

  always #500 CLK = ~CLK;

  wire [10:0] outputs = {TAP, LOCK, BYP, RST, SMPA, SMPB, MARGIN, CMPCLK};
  logic [10:0] unknown = '0;

  // every bit that is ever X or Z from the first check on counts once
  task automatic check();
    for (int i = 0; i < 11; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    // inputs unknown at power-up, then reset asserted with the clock running
    #1300 PGOOD = 1'b0;
    CMP = 1'b0;
    repeat (4) @(negedge CLK);
    check();
    repeat (2) @(negedge CLK) check();

    // release, then keep checking through a calibration with CMP toggling
    #130 PGOOD = 1'b1;
    repeat (RUN_CLOCKS) begin
      @(negedge CLK) check();
      CMP = ~CMP;
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
