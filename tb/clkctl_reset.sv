// ------------------------------------------------------------------
// clkctl_reset.sv   clkctl reset test for unknown outputs
// ------------------------------------------------------------------
`timescale 1ns/1ps

module clkctl_reset;

  localparam real PERIOD = 195.3125;
  localparam real HALF   = PERIOD/2;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic speed = 1'b0;
  wire  ck, full, fullb;

  clkctl dut (.clk(clk), .rst_n(rst_n), .speed(speed), .ck(ck), .full(full), .fullb(fullb));

  always #(HALF) clk = ~clk;

  int   unknown  = 0;
  int   failures = 0;
  int   samples  = 0;
  int   seed     = 1207;
  logic sampling = 1'b0;

  task automatic sample(input string where);
    samples++;
    if ((^{ck, full, fullb}) === 1'bx) begin
      unknown++;
      if (unknown <= 10)
        $display("UNKNOWN at %0.1f ns (%s): ck=%b full=%b fullb=%b",
                 $realtime, where, ck, full, fullb);
    end
    // held state: ck low and full low while rst_n is low
    if (!rst_n && (ck !== 1'b0 || full !== 1'b0 || fullb !== 1'b1)) begin
      failures++;
      if (failures <= 10)
        $display("FAIL at %0.1f ns: outputs not held in reset", $realtime);
    end
  endtask

  task automatic release_failure(input string message);
    failures++;
    if (failures <= 10)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // the first ck edge after release rises and opens a slow high phase
  always @(posedge rst_n) if (sampling) begin
    real rose;
    @(ck or negedge rst_n);
    if (rst_n) begin
      rose = $realtime;
      samples++;
      if (ck !== 1'b1)
        release_failure("first ck edge after reset release is not a rising edge");
      @(ck or negedge rst_n);
      if (rst_n && ($realtime - rose < 2*PERIOD - 0.01 || $realtime - rose > 2*PERIOD + 0.01))
        release_failure($sformatf("first ck phase after reset release of %0.3f ns",
                                  $realtime - rose));
    end
  end

  // sample on both clk edges and on every input change, once reset has first asserted
  always @(clk)   if (sampling) #(0.01) sample("clk");
  always @(rst_n) if (sampling) #(0.01) sample("rst_n");
  always @(ck or full or fullb) if (sampling) #(0.01) sample("output");

  initial begin
    // outputs are unknown until the first assertion, which needs no clock edge
    #(0.37*PERIOD);
    rst_n    = 1'b0;
    sampling = 1'b1;
    #(5*PERIOD);
    rst_n = 1'b1;

    // run, with speed changes and asynchronous resets at odd times
    repeat (12) begin
      repeat (6) begin
        #(($unsigned($random(seed)) % 6_000_000) * 1.0e-3);
        speed = ~speed;
      end
      #(($unsigned($random(seed)) % 200_000) * 1.0e-3);
      rst_n = 1'b0;
      #(($unsigned($random(seed)) % 800_000) * 1.0e-3 + 0.5);
      rst_n = 1'b1;
    end
    #(40*PERIOD);

    $display("samples = %0d", samples);
    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
