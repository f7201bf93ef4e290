// ------------------------------------------------------------------
// clkctl_tb.sv   self-checking clkctl bench with random speed
// ------------------------------------------------------------------
`timescale 1ns/1ps

module clkctl_tb;

  localparam real PERIOD   = 195.3125;   // 5.12 MHz master clock
  localparam real HALF     = PERIOD/2;
  localparam real SLOW     = 2*PERIOD;   // clk/4 phase
  localparam real EPSILON  = 0.01;
  localparam real FAST_SETTLED = 24*PERIOD;
  localparam real SLOW_SETTLED = 8*PERIOD;
  localparam int  CHANGES  = 400;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic speed = 1'b0;
  wire  ck, full, fullb;

  clkctl dut (.clk(clk), .rst_n(rst_n), .speed(speed), .ck(ck), .full(full), .fullb(fullb));

  always #(HALF) clk = ~clk;

  int  failures     = 0;
  int  checks       = 0;
  int  fast_phases  = 0;
  int  slow_phases  = 0;
  int  seed         = 20261223;

  real speed_changed = 0.0;
  real ck_edge       = 0.0;
  real full_rise     = -1.0e9;
  logic last_fast    = 1'b0;
  logic full_at_edge = 1'b0;
  logic released     = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // ==================================================================
  // Reference model of the settled mode
  // ==================================================================
  function automatic int settled_mode(input real now);
    if (speed && now - speed_changed > FAST_SETTLED) return 1;
    if (!speed && now - speed_changed > SLOW_SETTLED) return 0;
    return -1;
  endfunction

  always @(speed) speed_changed = $realtime;

  // sampled checks on both clk edges
  always @(clk) if (released) begin
    #(EPSILON);
    checks++;
    if (fullb !== ~full) fail("fullb is not the complement of full");
    case (settled_mode($realtime - EPSILON))
      1: begin
        if (full !== 1'b1) fail("full low in settled fast mode");
        if (ck !== clk)    fail("ck does not follow clk in fast mode");
      end
      0: begin
        if (full !== 1'b0) fail("full high in settled slow mode");
      end
      default: ;
    endcase
  end

  // ==================================================================
  // ck phase checks
  // ==================================================================
  // The phase monitor never waits, so that two changes of ck in one time
  // step still show as a zero-length phase. full is sampled just after each
  // edge by a separate block to stay clear of same-edge races.
  always @(ck) begin
    #(EPSILON);
    full_at_edge = full;
  end

  always @(ck) if (released) begin
    real now, phase, start;
    now     = $realtime;
    start   = ck_edge;
    phase   = now - start;
    ck_edge = now;
    checks++;

    if (phase < HALF - EPSILON)
      fail($sformatf("short ck phase of %0.3f ns", phase));

    // a fast phase needs full high from its start, and for 16 cycles before
    if (phase < HALF + EPSILON) begin
      if (full_at_edge !== 1'b1)
        fail("fast ck phase while full is low");
      if (!last_fast && start - full_rise < 16*PERIOD - EPSILON)
        fail($sformatf("ck sped up %0.1f master cycles after full rose",
                       (start - full_rise)/PERIOD));
      last_fast = 1'b1;
      fast_phases++;
    end else begin
      last_fast = 1'b0;
    end

    // a phase wholly inside a settled window has the mode's length
    if (speed && start - speed_changed > FAST_SETTLED) begin
      if (phase > HALF + EPSILON)
        fail($sformatf("ck phase %0.3f ns in fast mode", phase));
    end
    if (!speed && start - speed_changed > SLOW_SETTLED) begin
      if (phase < SLOW - EPSILON || phase > SLOW + EPSILON)
        fail($sformatf("ck phase %0.3f ns in slow mode", phase));
      else
        slow_phases++;
    end
  end

  // ==================================================================
  // full ordering
  // ==================================================================
  always @(posedge full) full_rise = $realtime;

  // ck must already be slow when full falls, so it makes no edge in the
  // next half period. An edge at the same instant is allowed.
  always @(negedge full) if (released) begin
    real fell;
    fell = $realtime;
    #(HALF + EPSILON);
    checks++;
    if (ck_edge > fell + EPSILON)
      fail("full fell while ck still followed clk");
  end

  // ==================================================================
  // Stimulus
  // ==================================================================
  initial begin
    int wait_ps;
    #(3.3*PERIOD + 17.0);
    rst_n = 1'b1;
    #(4*PERIOD);
    ck_edge  = $realtime;
    released = 1'b1;

    for (int change = 0; change < CHANGES; change++) begin
      case ($unsigned($random(seed)) % 4)
        0:       wait_ps = $unsigned($random(seed)) % 150_000;       // glitch or short stay
        1:       wait_ps = $unsigned($random(seed)) % 8_000_000;     // within the 16-cycle wait
        default: wait_ps = 5_000_000 + $unsigned($random(seed)) % 20_000_000;
      endcase
      #(wait_ps * 1.0e-3);
      speed = ~speed;
    end
    #(40*PERIOD);

    if (fast_phases == 0) fail("fast mode never reached");
    if (slow_phases == 0) fail("settled slow mode never checked");
    $display("checks = %0d", checks);
    $display("fast_phases = %0d", fast_phases);
    $display("slow_phases = %0d", slow_phases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
