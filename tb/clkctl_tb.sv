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
  localparam real WINDOW   = 1.0;        // slack on the latency windows
  localparam real TIMEOUT  = 20.0e6;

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

  logic monitoring   = 1'b0;
  real  full_fall    = -1.0e9;
  real  speed_up     = -1.0e9;
  real  release_time = -1.0e9;
  real  reset_fell   = -1.0e9;
  real  first_rise   = -1.0e9;
  real  clk_rise     = -1.0e9;
  int   releases_checked = 0;
  int   latency_cases    = 0;
  int   pulse_cases      = 0;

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

  // Reset withdraws the request, and it restarts when the synchroniser
  // leaves reset, up to two clk cycles after rst_n rises.
  always @(negedge rst_n) speed_changed = $realtime;
  always @(posedge rst_n) speed_changed = $realtime + 2*PERIOD;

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
      if (full_fall > start + EPSILON && full_fall < now - EPSILON)
        fail("full fell during a fast ck phase");
      if (!last_fast)
        speed_up = start;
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
  always @(negedge full) full_fall = $realtime;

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
  // Invariants at every instant
  // ==================================================================
  // These run from the first clk edge under reset to the end, so they see
  // resets, releases and every mode change.
  initial #(PERIOD) monitoring = 1'b1;

  always @(ck or full or fullb) if (monitoring) begin
    #(EPSILON);
    checks++;
    if ((^{ck, full, fullb}) === 1'bx)
      fail($sformatf("unknown output: ck=%b full=%b fullb=%b", ck, full, fullb));
    if (fullb !== ~full)
      fail("fullb is not the complement of full");
  end

  // ==================================================================
  // Reset
  // ==================================================================
  // The ck phase cut short by an asynchronous assertion is not checked:
  // the stimulus clears released before it pulls rst_n low.
  always @(posedge clk) clk_rise = $realtime;

  // ck may still rise in the time step that asserts reset, before the
  // reset reaches the divider, and is judged from the next time step on
  always @(ck) if (monitoring && !rst_n && ck !== 1'b0 && $realtime > reset_fell)
    fail("ck high during reset");

  always @(clk) if (monitoring && !rst_n) begin
    #(EPSILON);
    checks++;
    if (ck !== 1'b0 || full !== 1'b0 || fullb !== 1'b1)
      fail("outputs not held in reset");
  end

  // the first ck edge after release rises with clk and opens a slow phase
  always @(posedge rst_n) if (monitoring) begin
    real rose;
    rose         = $realtime;
    release_time = rose;
    @(ck or negedge rst_n);
    if (rst_n) begin
      checks++;
      first_rise = $realtime;
      if (ck !== 1'b1)
        fail("first ck edge after reset release is not a rising edge");
      if (clk !== 1'b1 || clk_rise != $realtime)
        fail("first ck edge after reset release is not on a rising clk edge");
      if (first_rise - rose < 3*PERIOD - WINDOW || first_rise - rose > 4*PERIOD + WINDOW)
        fail($sformatf("first ck edge %0.2f master cycles after reset release",
                       (first_rise - rose)/PERIOD));
      #(EPSILON);
      if (full !== 1'b0)
        fail("full high at the first ck edge after reset release");
      ck_edge   = first_rise;
      last_fast = 1'b0;
      released  = 1'b1;
      @(ck or negedge rst_n);
      if (rst_n) begin
        checks++;
        releases_checked++;
        if ($realtime - first_rise < SLOW - EPSILON || $realtime - first_rise > SLOW + EPSILON)
          fail($sformatf("first ck phase after reset release of %0.3f ns",
                         $realtime - first_rise));
      end
    end
  end

  // a ck that never starts would leave every phase check idle
  always @(posedge rst_n) if (monitoring) begin
    real rose;
    rose = $realtime;
    #(6*PERIOD);
    checks++;
    if (rst_n && release_time == rose && first_rise < rose)
      fail("no ck edge within 6 master cycles of reset release");
  end

  // ==================================================================
  // Directed mode changes
  // ==================================================================
  // Align to the divider: phase counts clk cycles after a rising ck edge,
  // and offset places the change relative to the next rising clk edge, so
  // a zero offset lands in the same time step as the synchroniser's edge.
  task automatic align(input int phase, input real offset);
    @(posedge ck);
    repeat (phase) @(posedge clk);
    if (offset < 0.0) begin
      @(negedge clk);
      #(HALF + offset);
    end else begin
      @(posedge clk);
      if (offset > 0.0) #(offset);
    end
  endtask

  task automatic assert_reset();
    released   = 1'b0;
    reset_fell = $realtime;
    rst_n      = 1'b0;
  endtask

  task automatic reset_pulse(input real width);
    assert_reset();
    #(width);
    rst_n = 1'b1;
  endtask

  // Latency of an isolated change: two synchroniser flops and the mode
  // register put full 2 to 3 cycles after speed, and the 16-cycle wait plus
  // the select's wait for a low clk/4 put ck 17 to 19 cycles after full.
  // The lower bound on the wait is kept at the specified 16 cycles.
  task automatic speed_change_checked(input int phase, input real offset);
    real changed;

    speed = 1'b0;
    #(12*PERIOD);
    align(phase, offset);
    speed   = 1'b1;
    changed = $realtime;
    #(32*PERIOD);
    checks++;
    latency_cases++;
    if (full_rise < changed + 2*PERIOD - WINDOW || full_rise > changed + 3*PERIOD + WINDOW)
      fail($sformatf("full rose %0.2f master cycles after speed (offset %0.3f ns)",
                     (full_rise - changed)/PERIOD, offset));
    if (speed_up < full_rise + 16*PERIOD - EPSILON || speed_up > full_rise + 19*PERIOD + WINDOW)
      fail($sformatf("ck sped up %0.2f master cycles after full (offset %0.3f ns)",
                     (speed_up - full_rise)/PERIOD, offset));

    align(phase, offset);
    speed   = 1'b0;
    changed = $realtime;
    #(12*PERIOD);
    checks++;
    if (full_fall < changed + 3*PERIOD - WINDOW || full_fall > changed + 6*PERIOD + WINDOW)
      fail($sformatf("full fell %0.2f master cycles after speed (offset %0.3f ns)",
                     (full_fall - changed)/PERIOD, offset));
  endtask

  // A request withdrawn within the 16-cycle wait never speeds ck up, and
  // one of more than a cycle always raises full.
  task automatic short_request(input int phase, input real width);
    real raised;

    speed = 1'b0;
    #(12*PERIOD);
    align(phase, 0.37*PERIOD);
    speed  = 1'b1;
    raised = $realtime;
    #(width);
    speed  = 1'b0;
    #(30*PERIOD);
    checks++;
    pulse_cases++;
    if (speed_up > raised)
      fail($sformatf("ck sped up on a speed pulse of %0.2f master cycles", width/PERIOD));
    if (width > 1.2*PERIOD && full_rise < raised)
      fail($sformatf("full never rose on a speed pulse of %0.2f master cycles", width/PERIOD));
    if (full !== 1'b0)
      fail("full still high after a withdrawn request");
  endtask

  // speed returns while ck is slowing down
  task automatic slowing_toggle(input int phase, input real gap);
    speed = 1'b1;
    #(32*PERIOD);
    align(phase, 0.0);
    speed = 1'b0;
    #(gap);
    speed = 1'b1;
    #(32*PERIOD);
  endtask

  task automatic directed();
    real widths[] = '{0.3, 0.9, 1.4, 2.0, 5.0, 10.0, 14.0, 15.0};
    real offsets[] = '{-2.0, -0.5, -0.05, -0.001, 0.0, 0.001, 0.05, 0.5, 2.0};

    // speed within the setup window of the synchroniser
    for (int phase = 0; phase < 4; phase++)
      foreach (offsets[i])
        speed_change_checked(phase, offsets[i]);

    // request withdrawn before ck speeds up
    for (int phase = 0; phase < 4; phase++)
      foreach (widths[i])
        short_request(phase, widths[i]*PERIOD);

    // speed toggled while ck is slowing
    for (int phase = 0; phase < 4; phase++)
      for (int step = 1; step <= 16; step++)
        slowing_toggle(phase, step*0.5*PERIOD - 0.2*phase);

    // reset while fast, at every quarter of a clk cycle
    for (int step = 0; step < 8; step++) begin
      speed = 1'b1;
      #(32*PERIOD);
      align(0, step*0.25*PERIOD + 0.001);
      reset_pulse(3*PERIOD);
    end
    #(32*PERIOD);

    // reset while switching to fast, from the end of the wait to the first fast edge
    for (int step = 0; step < 20; step++) begin
      speed = 1'b0;
      #(12*PERIOD);
      speed = 1'b1;
      @(posedge full);
      #(15*PERIOD + step*0.25*PERIOD);
      reset_pulse(2*PERIOD);
      #(32*PERIOD);
    end

    // reset while switching to slow
    for (int step = 0; step < 20; step++) begin
      speed = 1'b1;
      #(32*PERIOD);
      speed = 1'b0;
      #(2*PERIOD + step*0.25*PERIOD);
      reset_pulse(2*PERIOD);
      #(12*PERIOD);
    end

    // short reset pulses and a release beside a rising clk edge
    speed = 1'b1;
    #(32*PERIOD);
    foreach (offsets[i]) begin
      align(i % 4, 0.3*PERIOD);
      reset_pulse(0.001 + i*0.2);
      #(32*PERIOD);
      align(0, 0.0);
      assert_reset();
      #(2*PERIOD + offsets[i]);
      rst_n = 1'b1;
      #(32*PERIOD);
    end
    speed = 1'b0;
    #(12*PERIOD);
  endtask

  // ==================================================================
  // Stimulus
  // ==================================================================
  initial begin
    int wait_ps;
    #(3.3*PERIOD + 17.0);
    rst_n = 1'b1;
    #(4*PERIOD);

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
    directed();
    summary();
  end

  // A ck that stops stalls the directed stimulus, which waits on its
  // edges, so the bench ends itself and counts the stall as a failure.
  initial begin
    #(TIMEOUT);
    fail("bench did not finish, ck may have stopped");
    summary();
  end

  task automatic summary();
    if (fast_phases == 0) fail("fast mode never reached");
    if (slow_phases == 0) fail("settled slow mode never checked");
    if (releases_checked < 40) fail("too few reset releases checked");
    if (latency_cases == 0 || pulse_cases == 0) fail("directed cases did not run");
    $display("checks = %0d", checks);
    $display("fast_phases = %0d", fast_phases);
    $display("slow_phases = %0d", slow_phases);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
