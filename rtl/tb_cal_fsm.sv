`timescale 1ns / 1ps

module tb_cal_fsm;

  parameter int SETTLE_CLOCKS = 128;
  localparam int CLEAR_CLOCKS = 1;
  localparam int HOLD_CLOCKS = 2;
  localparam int DIVIDE = 2;
  localparam real PERIOD = 1000.0;
  localparam real STEP = 100.0;
  // the pump settles to 0.2 % of a step within one window
  localparam real TIME_CONSTANT = SETTLE_CLOCKS * DIVIDE * PERIOD / 6.4;
  localparam real FILTER = 2700.0;
  // divider B against A: above by the abort step while it tracks, below by the margin with MARGIN
  localparam real ABORT_STEP = 0.03;
  localparam real ACCEPT_MARGIN = 0.012;
  // a fall is seen at the next strobe and acted on one state clock later
  localparam real CHECK_LATENCY = 3 * DIVIDE * PERIOD + FILTER;
  localparam int LOCK_TIMEOUT = 6 * DIVIDE * (SETTLE_CLOCKS + 20);

  logic CLK = 1'b0;
  logic PGOOD = 1'b0;
  logic CMP = 1'b0;
  logic [1:0] TAP;
  logic LOCK;
  logic [2:0] BYP;
  logic RST, SMPA, SMPB, MARGIN, CMPCLK;

  cal_fsm #(
      .SETTLE_CLOCKS(SETTLE_CLOCKS),
      .CLEAR_CLOCKS (CLEAR_CLOCKS),
      .HOLD_CLOCKS  (HOLD_CLOCKS)
  ) dut (
      .*
  );

  always #(PERIOD / 2) CLK = ~CLK;

  int failures = 0;
  int cases_done = 0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endfunction

  // behavioural pump, VOUT per tap (index is TAP, 7 to 13 stages), and the sense filter
  real table_vout[4];
  real vout = 0.0;
  real sensed = 0.0;
  real hold_a = 0.0;
  real hold_b = 0.0;
  real ratio_b = 1.0;
  real slope = 0.0;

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
    real next;
    pump_tap = bypass_tap(BYP);
    if (pump_tap >= 0) begin
      next = vout + (table_vout[pump_tap] - vout) * (1.0 - $exp(-STEP / TIME_CONSTANT));
      if ((vout - next) / STEP > slope) slope = (vout - next) / STEP;
      vout = next;
    end
    sensed = sensed + (vout - sensed) * (1.0 - $exp(-STEP / FILTER));
  end

  always @(negedge SMPA) hold_a = sensed;
  always @(negedge SMPB) hold_b = sensed;
  always @(negedge RST) if (SMPB) ratio_b = MARGIN ? 1.0 - ACCEPT_MARGIN : 1.0 + ABORT_STEP;

  // comparator, unknown until 200 ns after its clock. HB tracks the filter while SMPB is high.
  always @(posedge CMPCLK) begin
    real divided;
    divided = (SMPB ? sensed : hold_b) * ratio_b;
    CMP = 1'bx;
    #200 CMP = divided > hold_a;
  end

  // abort record: VOUT and reference when the tap comes back in the middle of a trial
  real abort_drop = -1.0;
  real abort_allowed = 0.0;
  real trial_start = 0.0;
  real abort_after = 0.0;
  int last_bypass_tap = 3;

  always @(BYP) begin
    int now_tap;
    now_tap = bypass_tap(BYP);
    if (now_tap < last_bypass_tap) begin
      trial_start = $realtime;
      slope = 0.0;
    end else if (now_tap > last_bypass_tap &&
                 $realtime - trial_start < DIVIDE * SETTLE_CLOCKS * PERIOD) begin
      abort_drop = hold_a - vout;
      abort_allowed = ABORT_STEP * hold_a + slope * CHECK_LATENCY;
      abort_after = $realtime - trial_start;
    end
    last_bypass_tap = now_tap;
  end

  // protocol monitor, sampled mid-period; counts are CLK periods
  logic [1:0] last_tap;
  logic last_smpa, last_smpb, last_rst, last_margin, last_cmpclk, last_lock, last_pgood;
  int tap_age, clear_length, hold_length, strobe_length, strobe_gap, since_smpb_fall;
  int visited[$];
  int gated_edges_after_lock;
  logic reset_seen = 1'b0;

  // a PGOOD pulse can fall between two monitor samples
  always @(negedge PGOOD) reset_seen = 1'b1;

  always @(negedge CLK) begin
    if (!PGOOD || !last_pgood || reset_seen) begin
      if (!PGOOD && {TAP, BYP, RST, SMPA, SMPB, MARGIN, CMPCLK, LOCK} !== {2'd3, 3'b000, 6'b000000})
        fail("outputs not at their reset values while PGOOD is low");
      tap_age = 0;
      clear_length = 0;
      hold_length = 0;
      strobe_length = 0;
      strobe_gap = 1000;
      since_smpb_fall = 1000;
      if (!PGOOD || reset_seen) visited.delete();
      if (visited.size() == 0) visited.push_back(3);
      reset_seen = 1'b0;
    end else begin
      if (^{TAP, BYP, RST, SMPA, SMPB, MARGIN, CMPCLK, LOCK, CMP} === 1'bx)
        fail($sformatf("unknown output %b", {TAP, BYP, RST, SMPA, SMPB, MARGIN, CMPCLK, LOCK, CMP}));
      if (bypass_tap(BYP) != int'(TAP)) fail($sformatf("BYP %b does not decode TAP %0d", BYP, TAP));

      if (TAP != last_tap) begin
        if (TAP - last_tap != 2'd1 && last_tap - TAP != 2'd1)
          fail($sformatf("tap jumped from %0d to %0d", last_tap, TAP));
        if (SMPA || last_smpa || RST || last_rst) fail("tap moved during sample A or a clear");
        if (MARGIN && TAP < last_tap) fail("tap stepped down during the final sample");
        if (last_lock) fail("tap moved after lock");
        tap_age = 0;
        visited.push_back(TAP);
      end else tap_age++;

      if (RST && !(SMPA || SMPB)) fail("RST without a sample switch");
      if (MARGIN && SMPA) fail("MARGIN during sample A");
      if (RST && !last_rst) begin
        if (SMPA && tap_age < DIVIDE * SETTLE_CLOCKS)
          fail($sformatf("sample A after %0d clocks of settling", tap_age));
        if (MARGIN && tap_age < DIVIDE * SETTLE_CLOCKS)
          fail($sformatf("sample B after %0d clocks of settling", tap_age));
        if (SMPA && !SMPB) fail("B does not start tracking with sample A");
      end
      if (MARGIN != last_margin && !RST && !(last_margin && !MARGIN && !CMPCLK))
        fail("MARGIN moved outside a clear or the read");
      if (RST) clear_length++;
      else if (last_rst) begin
        if (clear_length != DIVIDE * CLEAR_CLOCKS) fail($sformatf("clear lasted %0d clocks", clear_length));
        clear_length = 0;
      end
      if (!RST && (SMPA || MARGIN && SMPB)) hold_length++;
      else if (!RST && (last_smpa && !SMPA || last_margin && last_smpb && !SMPB)) begin
        if (hold_length != DIVIDE * HOLD_CLOCKS) fail($sformatf("hold lasted %0d clocks", hold_length));
        hold_length = 0;
      end

      if (last_smpb && !SMPB) since_smpb_fall = 0;
      else since_smpb_fall++;
      if (CMPCLK) begin
        if (!last_cmpclk && MARGIN && since_smpb_fall != DIVIDE)
          fail("final strobe not one state clock after sample B");
        if (!last_cmpclk && !MARGIN && !SMPB) fail("early strobe while B does not track");
        if (!last_cmpclk && strobe_gap < DIVIDE) fail("strobe without a precharge clock");
        strobe_length++;
        strobe_gap = 0;
        if (strobe_length > DIVIDE) fail("strobe longer than one state clock");
      end else begin
        strobe_length = 0;
        strobe_gap++;
      end

      if (LOCK && !last_lock && tap_age < DIVIDE * SETTLE_CLOCKS)
        fail($sformatf("lock after %0d clocks of settling", tap_age));
      if (last_lock && !LOCK) fail("lock fell while PGOOD was high");
      if (LOCK && (RST || SMPA || SMPB || MARGIN || CMPCLK)) fail("sample or strobe after lock");
    end
    {last_tap, last_smpa, last_smpb, last_rst, last_margin, last_cmpclk, last_lock, last_pgood} =
        {TAP, SMPA, SMPB, RST, MARGIN, CMPCLK, LOCK, PGOOD};
  end

  always @(posedge dut.state_clock) if (LOCK && last_lock) gated_edges_after_lock++;
  always @(posedge dut.tick_clock) if (LOCK && last_lock) gated_edges_after_lock++;

  // expected path of the climb: a trial that settles a step below is aborted, and one
  // that does not beat the reference by the margin is rejected
  int aborts;

  function automatic string climb(input int expected_tap);
    int tap;
    string path;
    tap = 3;
    path = "3";
    aborts = 0;
    while (tap > 0) begin
      path = {path, $sformatf(" %0d", tap - 1)};
      if (table_vout[tap-1] * (1.0 - ACCEPT_MARGIN) > table_vout[tap]) tap--;
      else begin
        if (table_vout[tap-1] * (1.0 + ABORT_STEP) < table_vout[tap]) aborts = 1;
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
    abort_drop = -1.0;
    clocks = 0;
    while (!LOCK && clocks < LOCK_TIMEOUT) begin
      @(posedge CLK);
      clocks++;
    end
    if (!LOCK) fail($sformatf("%s: no lock within %0d clocks", name, LOCK_TIMEOUT));
    repeat (SETTLE_CLOCKS + 4) @(posedge CLK);
    if (TAP !== 2'(expected_tap)) fail($sformatf("%s: locked TAP %0d, expected %0d", name, TAP, expected_tap));
    if (visited_path() != expected_path)
      fail($sformatf("%s: taps %s, expected %s", name, visited_path(), expected_path));
    if (gated_edges_after_lock != 0) fail($sformatf("%s: clock ran after lock", name));
    if (aborts && abort_drop < 0.0) fail($sformatf("%s: the falling trial ran to its end", name));
    if (!aborts && abort_drop >= 0.0) fail($sformatf("%s: a trial was aborted", name));
    if (abort_drop > abort_allowed)
      fail($sformatf("%s: VOUT fell %0.1f mV before the abort, more than %0.1f mV", name,
                     1e3 * abort_drop, 1e3 * abort_allowed));
    $display("case %s: TAP = %0d after %0d clocks, taps %s", name, TAP, clocks, visited_path());
    cases_done++;
    if (abort_drop >= 0.0)
      $display("  aborted %0.1f us into the trial, %0.1f mV below the reference (bound %0.1f mV)",
               abort_after / 1000.0, 1e3 * abort_drop, 1e3 * abort_allowed);
  endtask

  task automatic power_up(input string name, input int expected_tap);
    PGOOD = 1'b0;
    #(3.3 * PERIOD);
    vout = table_vout[3];
    sensed = vout;
    gated_edges_after_lock = 0;
    #(0.37 * PERIOD) PGOOD = 1'b1;
    wait_lock(name, expected_tap);
  endtask

  // end of the climb that the FSM should take over a table
  function automatic int climb_end();
    int tap;
    tap = 3;
    while (tap > 0 && table_vout[tap-1] * (1.0 - ACCEPT_MARGIN) > table_vout[tap]) tap--;
    return tap;
  endfunction

  // cases from a file, one a line: VOUT at 7, 9, 11 and 13 stages, the tap of the highest
  // VOUT, then VIN and load (not read). The lock must follow the climb and reach 97 % of
  // the highest VOUT, as the calibration row asks.
  task automatic run_table_file(input string path);
    int file, best, line, expected;
    real v7, v9, v11, v13;
    string rest;
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    line = 0;
    while ($fscanf(file, "%f %f %f %f %d", v7, v9, v11, v13, best) == 5) begin
      void'($fgets(rest, file));
      line++;
      load_table(v7, v9, v11, v13);
      expected = climb_end();
      power_up($sformatf("%s line %0d", path, line), expected);
      if (table_vout[TAP] < 0.97 * table_vout[best])
        fail($sformatf("%s line %0d: locked TAP %0d at %0.1f %% of TAP %0d", path, line, TAP,
                       100.0 * table_vout[TAP] / table_vout[best], best));
    end
    $fclose(file);
    if (line == 0) fail($sformatf("no cases in %s", path));
  endtask

  initial begin
    string table_path;
    last_pgood = 1'b0;
    load_table(1.20, 1.30, 1.40, 1.50);
    power_up("best 13", 3);
    load_table(1.30, 1.45, 1.55, 1.40);
    power_up("best 11", 2);
    load_table(1.50, 1.56, 1.45, 1.30);
    power_up("best 9", 1);
    load_table(1.52, 1.45, 1.35, 1.20);
    power_up("best 7", 0);

    // taps that the clamp holds equal keep the longer pump
    load_table(1.70, 1.70, 1.70, 1.70);
    power_up("tie under the clamp", 3);
    load_table(1.30, 1.70, 1.70, 1.60);
    power_up("tie 11 and 9", 2);
    load_table(1.70, 1.707, 1.62, 1.50);
    power_up("9 within the margin of 7", 1);
    load_table(1.50, 1.49, 1.495, 1.40);
    power_up("9 a little worse than 11", 2);

    // 7 stages cannot hold VOUT and fall at about 30 mV/us from 1.7 V
    load_table(0.50, 1.70, 1.60, 1.50);
    power_up("falling trial", 1);
    load_table(1.20, 1.30, 0.40, 1.50);
    power_up("falling first trial", 3);

    // brown-out in the middle of a settling window
    load_table(1.50, 1.56, 1.45, 1.30);
    PGOOD = 1'b0;
    #(3.3 * PERIOD);
    vout = table_vout[3];
    sensed = vout;
    PGOOD = 1'b1;
    wait (TAP == 2'd1);
    #((SETTLE_CLOCKS / 2 * DIVIDE) * PERIOD + 130.0);
    PGOOD = 1'b0;
    #5;
    if ({TAP, BYP, RST, SMPA, SMPB, MARGIN, CMPCLK, LOCK} !== {2'd3, 3'b000, 6'b000000})
      fail("brown-out: outputs not reset at once");
    #(2.1 * PERIOD);
    vout = table_vout[3];
    sensed = vout;
    PGOOD = 1'b1;
    wait_lock("brown-out and retry", 1);

    // PGOOD pulse shorter than a clock
    load_table(1.30, 1.45, 1.55, 1.40);
    wait (!CLK);
    #(0.2 * PERIOD) PGOOD = 1'b0;
    #(0.2 * PERIOD) PGOOD = 1'b1;
    gated_edges_after_lock = 0;
    wait_lock("short PGOOD pulse after lock", 2);

    if ($value$plusargs("tables=%s", table_path)) run_table_file(table_path);

    if (failures == 0) $display("all cases passed");
    $display("failures = %0d", failures);
    $finish;
  end

  // every case must lock within a bounded number of clocks, however many cases a table adds
  initial begin
    int seen;
    forever begin
      seen = cases_done;
      #(4.0 * LOCK_TIMEOUT * PERIOD);
      if (cases_done == seen) begin
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish;
      end
    end
  end

endmodule
