`timescale 1ns / 1ps

// The FSM's RTL against the pump model, one case a line of the +cases file:
//   name vrise vfall trough error margin abort filter
//   vout_cal[0..3] vout_idle[0..3] tau[0..3]
// VOUT moves towards the model's steady state of the present tap with that tap's time
// constant, drawing the calibrating current from PGOOD's rise to LOCK and the idle current
// otherwise. PGOOD follows the detector's thresholds on VOUT less the ripple's trough.
// The comparator sees the filtered VOUT with the sampler's ratios, and error (referred
// to VOUT, positive towards accepting a trial) stands for its offset and the ripple left
// after the filter. One result line a case.
module tb_cal_search;

  localparam real PERIOD = 1000.0;
  localparam real STEP = 100.0;
  // clocks from the first rise before a case is given up
  localparam int LONGEST = 12000;

  logic CLK = 1'b0;
  logic PGOOD = 1'b0;
  logic CMP = 1'b0;
  logic [1:0] TAP;
  logic LOCK;
  logic [2:0] BYP;
  logic RST, SMPA, SMPB, MARGIN, CMPCLK;

  cal_fsm dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  real vrise, vfall, trough, error, margin, abort, filter;
  real vout_cal[4], vout_idle[4], tau[4];
  real vout = 0.0;
  real sensed = 0.0;
  real hold_a = 0.0;
  real hold_b = 0.0;
  real ratio_b = 1.0;
  real lowest = 0.0;
  int falls = 0;
  logic running = 1'b0;

  function automatic int bypass_tap(input logic [2:0] bypass);
    case (bypass)
      3'b000: return 3;
      3'b001: return 2;
      3'b010: return 1;
      3'b100: return 0;
      default: return -1;
    endcase
  endfunction

  // pump, detector and sense filter
  always #(STEP) if (running) begin
    int pump_tap;
    real target;
    pump_tap = bypass_tap(BYP);
    if (pump_tap < 0) begin
      $display("ERROR: BYP %b is no tap", BYP);
      $finish;
    end
    target = PGOOD && !LOCK ? vout_cal[pump_tap] : vout_idle[pump_tap];
    vout = vout + (target - vout) * (1.0 - $exp(-STEP / tau[pump_tap]));
    sensed = sensed + (vout - sensed) * (1.0 - $exp(-STEP / filter));
    if (PGOOD && vout - trough < lowest) lowest = vout - trough;
    if (PGOOD && vout - trough < vfall) begin
      PGOOD = 1'b0;
      falls++;
    end else if (!PGOOD && vout > vrise) PGOOD = 1'b1;
  end

  always @(negedge SMPA) hold_a = sensed;
  always @(negedge SMPB) hold_b = sensed;
  always @(negedge RST) if (SMPB) ratio_b = MARGIN ? 1.0 - margin : 1.0 + abort;

  always @(posedge CMPCLK) begin
    real divided;
    divided = (SMPB ? sensed : hold_b) * ratio_b + error;
    CMP = 1'bx;
    #200 CMP = divided > hold_a;
  end

  initial begin
    string path, name;
    int file, clocks, cases;
    if (!$value$plusargs("cases=%s", path)) begin
      $display("ERROR: no +cases file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: cannot open %s", path);
      $finish;
    end
    cases = 0;
    while ($fscanf(file, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n", name,
                   vrise, vfall, trough, error, margin, abort, filter,
                   vout_cal[0], vout_cal[1], vout_cal[2], vout_cal[3],
                   vout_idle[0], vout_idle[1], vout_idle[2], vout_idle[3],
                   tau[0], tau[1], tau[2], tau[3]) == 20) begin
      cases++;

      // settled on 13 stages with the FSM held in reset
      running = 1'b0;
      PGOOD = 1'b0;
      #(3.3 * PERIOD);
      vout = vout_idle[3];
      sensed = vout;
      lowest = vout;
      falls = 0;
      ratio_b = 1.0;
      running = 1'b1;

      clocks = 0;
      while (!(PGOOD && LOCK) && clocks < LONGEST) begin
        @(posedge CLK);
        clocks++;
      end
      if (PGOOD && LOCK) $display("case %s locked %0d clocks %0d falls %0d lowest %0.4f", name, TAP,
                                  clocks, falls, lowest);
      else $display("case %s locked none clocks %0d falls %0d lowest %0.4f", name, clocks, falls,
                    lowest);
    end
    $fclose(file);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
