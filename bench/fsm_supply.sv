`timescale 1ns / 1ps

module fsm_supply_reference;

  parameter int SETTLE_CLOCKS = 128;
  parameter real PGOOD_AT = 9950.0;
  parameter real DECIDE_AFTER = 1100.0;
  parameter real RUN_AFTER_LOCK = 24000.0;

  logic CLK = 1'b0;
  logic PGOOD = 1'b0;
  logic CMP = 1'b1;
  logic [1:0] TAP;
  logic LOCK;
  logic [2:0] BYP;
  logic RST, SMPA, SMPB, MARGIN, CMPCLK;

  cal_fsm #(.SETTLE_CLOCKS(SETTLE_CLOCKS)) dut (.*);

  // rising edges at 0.25 us and every microsecond after, as the deck's clock
  initial begin
    #250;
    forever begin
      CLK = 1'b1;
      #500 CLK = 1'b0;
      #500;
    end
  end

  initial #(PGOOD_AT) PGOOD = 1'b1;

  wire [10:0] outputs = {TAP, LOCK, BYP, RST, SMPA, SMPB, MARGIN, CMPCLK};

  // first trial accepted, second one falls at its second early check
  int strobes_on_tap = 0;
  logic [1:0] strobe_tap = 2'd3;
  always @(posedge CMPCLK) begin
    if (TAP != strobe_tap) begin
      strobe_tap = TAP;
      strobes_on_tap = 0;
    end
    strobes_on_tap++;
    #(DECIDE_AFTER) CMP = !(TAP == 2'd1 && strobes_on_tap == 2);
    $display("cmp %0.3f %0d", $realtime, CMP);
  end

  always @(outputs) $display("out %0.3f %b", $realtime, outputs);
  always @(posedge dut.state_clock) $display("edge %0.3f", $realtime);

  initial begin
    wait (LOCK);
    $display("lock %0.3f", $realtime);
    #(RUN_AFTER_LOCK);
    $display("end %0.3f", $realtime);
    $finish;
  end

  initial begin
    #(20000.0 * (SETTLE_CLOCKS + 40));
    $display("no lock");
    $finish;
  end

endmodule
