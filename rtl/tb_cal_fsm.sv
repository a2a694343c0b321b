`timescale 1ns / 1ps

module tb_cal_fsm;

  parameter int SETTLE_CLOCKS = 256;
  localparam int CLEAR_CLOCKS = 2;
  localparam int HOLD_CLOCKS = 4;
  localparam real PERIOD = 1000.0;
  localparam real STEP = 100.0;
  // the pump settles to 0.2 % of a step within one window
  localparam real TIME_CONSTANT = SETTLE_CLOCKS * PERIOD / 6.4;
  // a trial must beat the reference by more than this to be accepted, so a tie restores
  localparam real TIE_MARGIN = 1e-3;
  localparam int LOCK_TIMEOUT = 6 * (SETTLE_CLOCKS + 20);

  logic CLK = 1'b0;
  logic PGOOD = 1'b0;
  logic CMP = 1'b0;
  logic [1:0] TAP;
  logic LOCK;
  logic [2:0] BYP;
  logic RST, SMPA, SMPB, CMPCLK;

  cal_fsm #(
      .SETTLE_CLOCKS(SETTLE_CLOCKS),
      .CLEAR_CLOCKS (CLEAR_CLOCKS),
      .HOLD_CLOCKS  (HOLD_CLOCKS)
  ) dut (
      .*
  );

  always #(PERIOD / 2) CLK = ~CLK;

  int failures = 0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endfunction

  // behavioural pump, VOUT per tap (index is TAP, 7 to 13 stages)
  real table_vout[4];
  real vout = 0.0;
  real hold_a = 0.0;
  real hold_b = 0.0;

  function automatic int bypass_tap(input logic [2:0] bypass);
    case (bypass)
      3'b000: return 3;
      3'b001: return 2;
      3'b010: return 1;
      3'b100: return 0;
      default: return -1;
    endcase
  endfunction

  always #(STEP) begin
    int pump_tap;
    pump_tap = bypass_tap(BYP);
    if (pump_tap >= 0)
      vout = vout + (table_vout[pump_tap] - vout) * (1.0 - $exp(-STEP / TIME_CONSTANT));
  end

  always @(negedge SMPA) hold_a = vout;
  always @(negedge SMPB) hold_b = vout;

  // comparator, unknown until 200 ns after its clock
  always @(posedge CMPCLK) begin
    CMP = 1'bx;
    #200 CMP = hold_b > hold_a + TIE_MARGIN;
  end

  // protocol monitor, sampled mid-period
  logic [1:0] last_tap;
  logic last_smpa, last_smpb, last_cmpclk, last_lock, last_pgood;
  int tap_age, sample_length, strobe_length, since_smpb_fall;
  int visited[$];
  int gated_edges_after_lock;
  logic reset_seen = 1'b0;

  // a PGOOD pulse can fall between two monitor samples
  always @(negedge PGOOD) reset_seen = 1'b1;

  always @(negedge CLK) begin
    if (!PGOOD || !last_pgood || reset_seen) begin
      if (!PGOOD && {TAP, BYP, RST, SMPA, SMPB, CMPCLK, LOCK} !== {2'd3, 3'b000, 5'b00000})
        fail("outputs not at their reset values while PGOOD is low");
      tap_age = 0;
      sample_length = 0;
      strobe_length = 0;
      since_smpb_fall = 1000;
      if (!PGOOD || reset_seen) visited.delete();
      if (visited.size() == 0) visited.push_back(3);
      reset_seen = 1'b0;
    end else begin
      if (^{TAP, BYP, RST, SMPA, SMPB, CMPCLK, LOCK, CMP} === 1'bx)
        fail($sformatf("unknown output %b", {TAP, BYP, RST, SMPA, SMPB, CMPCLK, LOCK, CMP}));
      if (bypass_tap(BYP) != int'(TAP)) fail($sformatf("BYP %b does not decode TAP %0d", BYP, TAP));

      if (TAP != last_tap) begin
        if (TAP - last_tap != 2'd1 && last_tap - TAP != 2'd1)
          fail($sformatf("tap jumped from %0d to %0d", last_tap, TAP));
        if (SMPA || SMPB || last_smpa || last_smpb) fail("tap moved during or right after a sample");
        if (last_lock) fail("tap moved after lock");
        tap_age = 0;
        visited.push_back(TAP);
      end else tap_age++;

      if (SMPA && SMPB) fail("SMPA and SMPB together");
      if (RST && !(SMPA || SMPB)) fail("RST without a sample switch");
      if ((SMPA && !last_smpa || SMPB && !last_smpb) && tap_age < SETTLE_CLOCKS)
        fail($sformatf("sample after %0d clocks of settling", tap_age));
      if (SMPA || SMPB) begin
        if (RST != (sample_length < CLEAR_CLOCKS)) fail("RST out of place in a sample");
        sample_length++;
      end else if (last_smpa || last_smpb) begin
        if (sample_length != CLEAR_CLOCKS + HOLD_CLOCKS)
          fail($sformatf("sample lasted %0d clocks", sample_length));
        sample_length = 0;
      end

      if (last_smpb && !SMPB) since_smpb_fall = 0;
      else since_smpb_fall++;
      if (CMPCLK) begin
        if (!last_cmpclk && since_smpb_fall != 1) fail("strobe not one clock after sample B");
        strobe_length++;
        if (strobe_length > 1) fail("strobe longer than one clock");
      end else strobe_length = 0;

      if (LOCK && !last_lock && tap_age < SETTLE_CLOCKS)
        fail($sformatf("lock after %0d clocks of settling", tap_age));
      if (last_lock && !LOCK) fail("lock fell while PGOOD was high");
      if (LOCK && (RST || SMPA || SMPB || CMPCLK)) fail("sample or strobe after lock");
    end
    {last_tap, last_smpa, last_smpb, last_cmpclk, last_lock, last_pgood} =
        {TAP, SMPA, SMPB, CMPCLK, LOCK, PGOOD};
  end

  always @(posedge dut.gated_clock) if (LOCK && last_lock) gated_edges_after_lock++;

  // expected path of the climb, ties restore
  function automatic string climb(input int expected_tap);
    int tap;
    string path;
    tap = 3;
    path = "3";
    while (tap > 0) begin
      path = {path, $sformatf(" %0d", tap - 1)};
      if (table_vout[tap-1] > table_vout[tap] + TIE_MARGIN) tap--;
      else begin
        path = {path, $sformatf(" %0d", tap)};
        break;
      end
    end
    if (tap != expected_tap) fail($sformatf("table's climb ends at %0d, not %0d", tap, expected_tap));
    return path;
  endfunction

  function automatic string visited_path();
    string path;
    path = "";
    foreach (visited[i]) path = {path, i ? " " : "", $sformatf("%0d", visited[i])};
    return path;
  endfunction

  task automatic load_table(input real v7, input real v9, input real v11, input real v13);
    table_vout[0] = v7;
    table_vout[1] = v9;
    table_vout[2] = v11;
    table_vout[3] = v13;
  endtask

  task automatic wait_lock(input string name, input int expected_tap);
    string expected_path;
    int clocks;
    expected_path = climb(expected_tap);
    clocks = 0;
    while (!LOCK && clocks < LOCK_TIMEOUT) begin
      @(posedge CLK);
      clocks++;
    end
    if (!LOCK) fail($sformatf("%s: no lock within %0d clocks", name, LOCK_TIMEOUT));
    repeat (SETTLE_CLOCKS / 2 + 4) @(posedge CLK);
    if (TAP !== 2'(expected_tap)) fail($sformatf("%s: locked TAP %0d, expected %0d", name, TAP, expected_tap));
    if (visited_path() != expected_path)
      fail($sformatf("%s: taps %s, expected %s", name, visited_path(), expected_path));
    if (gated_edges_after_lock != 0) fail($sformatf("%s: clock ran after lock", name));
    $display("case %s: TAP = %0d after %0d clocks, taps %s", name, TAP, clocks, visited_path());
  endtask

  task automatic power_up(input string name, input int expected_tap);
    PGOOD = 1'b0;
    #(3.3 * PERIOD);
    vout = table_vout[3];
    gated_edges_after_lock = 0;
    #(0.37 * PERIOD) PGOOD = 1'b1;
    wait_lock(name, expected_tap);
  endtask

  // cases from a file, one a line: VOUT at 7, 9, 11 and 13 stages, then the best TAP
  task automatic run_table_file(input string path);
    int file, best, line;
    real v7, v9, v11, v13;
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    line = 0;
    while ($fscanf(file, "%f %f %f %f %d\n", v7, v9, v11, v13, best) == 5) begin
      line++;
      load_table(v7, v9, v11, v13);
      power_up($sformatf("%s line %0d", path, line), best);
    end
    $fclose(file);
    if (line == 0) fail($sformatf("no cases in %s", path));
  endtask

  initial begin
    string table_path;
    last_pgood = 1'b0;
    if ($value$plusargs("tables=%s", table_path)) begin
      run_table_file(table_path);
      $display("failures = %0d", failures);
      $finish;
    end
    load_table(1.20, 1.30, 1.40, 1.50);
    power_up("best 13", 3);
    load_table(1.30, 1.45, 1.55, 1.40);
    power_up("best 11", 2);
    load_table(1.50, 1.56, 1.45, 1.30);
    power_up("best 9", 1);
    load_table(1.52, 1.45, 1.35, 1.20);
    power_up("best 7", 0);
    load_table(1.20, 1.30, 1.50, 1.50);
    power_up("tie 13 and 11", 3);
    load_table(1.30, 1.50, 1.50, 1.40);
    power_up("tie 11 and 9", 2);
    load_table(1.50, 1.50, 1.42, 1.30);
    power_up("tie 9 and 7", 1);

    // brown-out in the middle of a settling window
    load_table(1.50, 1.56, 1.45, 1.30);
    PGOOD = 1'b0;
    #(3.3 * PERIOD);
    vout = table_vout[3];
    PGOOD = 1'b1;
    wait (TAP == 2'd1);
    #((SETTLE_CLOCKS / 2) * PERIOD + 130.0);
    PGOOD = 1'b0;
    #5;
    if ({TAP, BYP, RST, SMPA, SMPB, CMPCLK, LOCK} !== {2'd3, 3'b000, 5'b00000})
      fail("brown-out: outputs not reset at once");
    #(2.1 * PERIOD);
    vout = table_vout[3];
    PGOOD = 1'b1;
    wait_lock("brown-out and retry", 1);

    // PGOOD pulse shorter than a clock
    load_table(1.30, 1.45, 1.55, 1.40);
    wait (!CLK);
    #(0.2 * PERIOD) PGOOD = 1'b0;
    #(0.2 * PERIOD) PGOOD = 1'b1;
    gated_edges_after_lock = 0;
    wait_lock("short PGOOD pulse after lock", 2);

    if (failures == 0) $display("all cases passed");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(20.0 * LOCK_TIMEOUT * PERIOD);
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
