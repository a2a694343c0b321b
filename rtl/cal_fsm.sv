module cal_fsm #(
    parameter int SETTLE_CLOCKS = 128,
    parameter int CLEAR_CLOCKS = 1,
    parameter int HOLD_CLOCKS = 2
) (
    input  logic       CLK,
    input  logic       PGOOD,
    input  logic       CMP,
    output logic [1:0] TAP,
    output logic       LOCK,
    output logic [2:0] BYP,
    output logic       RST,
    output logic       SMPA,
    output logic       SMPB,
    output logic       MARGIN,
    output logic       CMPCLK
);

  // counts are state clocks, two periods of CLK each. A sample stage opens with an
  // idle clock, since outputs lag the stage. Sample A ends with a clock of gap before
  // the tap steps, and sample B with a gap, the strobe and the clock before CMP is read.
  localparam int SAMPLE_CLOCKS = CLEAR_CLOCKS + HOLD_CLOCKS;
  localparam int REFERENCE_CLOCKS = SAMPLE_CLOCKS + 2;
  localparam int COMPARE_CLOCKS = SAMPLE_CLOCKS + 4;
  localparam int SEQUENCE_BITS = $clog2(COMPARE_CLOCKS);
  localparam int LONGEST = SETTLE_CLOCKS > COMPARE_CLOCKS ? SETTLE_CLOCKS : COMPARE_CLOCKS;
  localparam int COUNT_BITS = $clog2(LONGEST);

  typedef enum logic [2:0] {
    SETTLE_REFERENCE,
    SETTLE_TRIAL,
    SETTLE_FINAL,
    SAMPLE_A,
    SAMPLE_B
  } stage_t;

  stage_t stage;
  logic [COUNT_BITS-1:0] count;
  logic [SEQUENCE_BITS-1:0] step;
  logic [1:0] sync;
  logic ready;
  logic phase;
  logic tick_clock;
  logic state_clock;
  logic settling;
  logic trial;
  logic done;
  logic abort;

  // reset synchroniser, the only flops on the free clock
  always_ff @(posedge CLK or negedge PGOOD)
    if (!PGOOD) sync <= 2'b00;
    else sync <= {sync[0], PGOOD};

  assign ready = sync[1];

  // The state runs on every second CLK edge, so a flop that launches late in a slow
  // corner still has more than one CLK period for its next-state logic. Both gates take
  // CLK itself, so the state clock's edge is as early as the tick's.
  sky130_fd_sc_hd__dlclkp_1 tick_gate (
      .CLK (CLK),
      .GATE(ready & ~LOCK),
      .GCLK(tick_clock)
  );

  always_ff @(posedge tick_clock or negedge ready)
    if (!ready) phase <= 1'b0;
    else phase <= ~phase;

  sky130_fd_sc_hd__dlclkp_1 state_gate (
      .CLK (CLK),
      .GATE(phase & ~LOCK),
      .GCLK(state_clock)
  );

  // the tap is kept one-hot in BYP, and TAP is only read back
  assign TAP = {~(BYP[1] | BYP[2]), ~(BYP[0] | BYP[2])};

  // a sample sequence is shorter than the settling window, so its low count bits suffice
  assign step = count[SEQUENCE_BITS-1:0];
  assign settling = stage == SETTLE_REFERENCE || stage == SETTLE_TRIAL || stage == SETTLE_FINAL;
  assign trial = stage == SETTLE_TRIAL;
  always_comb
    if (settling) done = count == COUNT_BITS'(SETTLE_CLOCKS - 1);
    else if (stage == SAMPLE_A) done = step == SEQUENCE_BITS'(REFERENCE_CLOCKS - 1);
    else done = step == SEQUENCE_BITS'(COMPARE_CLOCKS - 1);

  // early check, read on the clock that ends its strobe
  assign abort = trial && CMPCLK && !CMP;

  // outputs are registered from the present stage, so each lags its stage by one clock
  always_ff @(posedge state_clock or negedge ready)
    if (!ready) begin
      RST <= 1'b0;
      SMPA <= 1'b0;
      SMPB <= 1'b0;
      MARGIN <= 1'b0;
      CMPCLK <= 1'b0;
    end else begin
      RST <= !settling && step < SEQUENCE_BITS'(CLEAR_CLOCKS);
      SMPA <= stage == SAMPLE_A && step < SEQUENCE_BITS'(SAMPLE_CLOCKS);
      SMPB <= stage == SAMPLE_A || trial && !abort ||
          stage == SAMPLE_B && step < SEQUENCE_BITS'(SAMPLE_CLOCKS);
      MARGIN <= stage == SAMPLE_B && !done;
      CMPCLK <= trial && !CMPCLK && !done ||
          stage == SAMPLE_B && step == SEQUENCE_BITS'(SAMPLE_CLOCKS + 1);
    end

  always_ff @(posedge state_clock or negedge ready)
    if (!ready) begin
      stage <= SETTLE_REFERENCE;
      count <= '0;
      BYP <= 3'b000;
      LOCK <= 1'b0;
    end else begin
      count <= done || abort ? '0 : count + 1'b1;
      if (abort) begin
        stage <= SETTLE_FINAL;
        BYP <= {1'b0, BYP[2:1]};
      end else if (done)
        case (stage)
          SETTLE_REFERENCE: stage <= SAMPLE_A;
          SETTLE_TRIAL: stage <= SAMPLE_B;
          SAMPLE_A: begin
            stage <= SETTLE_TRIAL;
            BYP <= {BYP[1:0], BYP == 3'b000};
          end
          SAMPLE_B:
            if (!CMP) begin
              stage <= SETTLE_FINAL;
              BYP <= {1'b0, BYP[2:1]};
            end else if (BYP[2]) LOCK <= 1'b1;
            else stage <= SAMPLE_A;
          default: LOCK <= 1'b1;
        endcase
    end

endmodule
