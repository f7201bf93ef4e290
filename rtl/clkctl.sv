// ------------------------------------------------------------------
// clkctl.sv   filter clock divider and speed sequencer
// ------------------------------------------------------------------
// During reset ck is held low and full is 0. After release ck runs at
// clk/4 until a synchronised speed = 1 asks for the fast clock.
module clkctl (
  input  logic clk,
  input  logic rst_n,
  input  logic speed,
  output logic ck,
  output logic full,
  output logic fullb
);

  logic       reset_meta, reset_sync;
  logic       speed_meta, speed_sync;
  logic [1:0] divider;
  logic [3:0] wait_count;
  logic       fast_request;
  logic       fast_select;

  // reset: asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end

  // speed synchroniser
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      speed_meta <= 1'b0;
      speed_sync <= 1'b0;
    end else begin
      speed_meta <= speed;
      speed_sync <= speed_meta;
    end

  // divide by four
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync)
      divider <= 2'd0;
    else
      divider <= divider + 2'd1;

  // mode sequence
  // Full bias is raised 16 master cycles ahead of the fast clock, and only
  // dropped once the clock select has gone back to clk/4.
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      full         <= 1'b0;
      fast_request <= 1'b0;
      wait_count   <= 4'd0;
    end else if (speed_sync) begin
      full <= 1'b1;
      if (full && !fast_request) begin
        wait_count <= wait_count + 4'd1;
        if (wait_count == 4'd15)
          fast_request <= 1'b1;
      end
    end else begin
      fast_request <= 1'b0;
      wait_count   <= 4'd0;
      if (!fast_request && !fast_select)
        full <= 1'b0;
    end

  // clock select
  // The select changes on the falling edge of clk in a half period where
  // clk/4 is also low, so both mux inputs are low while it moves.
  always_ff @(negedge clk or negedge reset_sync)
    if (!reset_sync)
      fast_select <= 1'b0;
    else if (!divider[1])
      fast_select <= fast_request;

  assign ck    = fast_select ? clk : divider[1];
  assign fullb = ~full;

endmodule
